// pa_cal for d_cosim
//
// Pa_cal with one input vector and one output vector, for
// ngspice's XSPICE d_cosim with Icarus Verilog (simulation="ivlng").
//
// d_cosim numbers a vector's bits from its most significant one (the Icarus
// shim is big-endian), so the d_cosim instance lists its nodes as
//   inputs  [por_n cmp clk]                  = ins[2:0]
//   outputs [cal_err done d4 d3 d2 d1 d0]    = outs[6:0]
// One vector each way also keeps the order whatever the simulator: Verilator's
// generator reorders separate ports.
//
// Build for ngspice (from the project root):
//   iverilog -g2012 -s pa_cal_cosim -o build/pa_cal.vvp rtl/pa_cal_cosim.sv rtl/pa_cal.sv
// The shim counts simulation ticks (the finest precision) but converts them
// with the time unit: unit and precision are both 1 ns so that the two agree.
// A tick of 1 ns (not 1 ps) lets the analog solver reject a step of up to
// 1 ns after the logic has advanced; with a 1 ps tick such a rejection made
// the shim print "time reversal" (failure notes). The 20 ns clock needs no
// finer grid.

`timescale 1ns / 1ns

module pa_cal_cosim (
    input  wire [2:0] ins,    // {por_n, cmp, clk}
    output wire [6:0] outs    // {cal_err, done, code[4:0]}
);

    // The adc_bridge gives UNKNOWN while an input is between its thresholds
    // (35 % and 65 % of the rail), so each edge passes through x: a clock
    // rise 0 -> x -> 1 would be two posedges. Each input holds its last known
    // level through the band, as a Schmitt-trigger input does.
    // Simulation only: this wrapper is not synthesised.
    logic [2:0] ins_k;

    always @(ins)
        for (int i = 0; i < 3; i++)
            if (ins[i] === 1'b0 || ins[i] === 1'b1) ins_k[i] = ins[i];

    pa_cal u_pa_cal (
        .clk     (ins_k[0]),
        .cmp     (ins_k[1]),
        .por_n   (ins_k[2]),
        .code    (outs[4:0]),
        .done    (outs[5]),
        .cal_err (outs[6])
    );

endmodule
