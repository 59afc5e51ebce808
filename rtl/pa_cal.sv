// Bias calibration SAR
//
// Bias calibration of the E-band PA ("eband_pa: architecture, ports
// and budgets", section "Calibration sequence").
//
// A 5-bit successive-approximation search on the bias DAC code. The replica
// comparator CMP is 1 when the replica current exceeds the reference; the bit
// under test is then cleared. 1.2 V rail, 50 MHz clock.
//
// Reset: POR_N is the supply supervisor's power-good ("Design review of the
// plan", R6). Its fall resets everything at once (asynchronous assert):
// CODE = 10000, DONE = CAL_ERR = 0. Its rise passes a 2-flop synchroniser
// before the search may start (synchronous de-assert), so every rise reruns
// the search and a POR_N pulse in mid-search restarts it from the reset code.
//
// Timing, counted in rising clock edges after POR_N rises (edge 1 is the
// first edge after the rise):
//   edges 1-2    POR_N synchroniser; run_n high after edge 2
//   edges 3-6    4 cycles at the reset code 10000 (bias settles)
//   per bit      set at edge E (bit 4 is set by the reset code, E = 6);
//                2 cycles of analog settling, then 2 through the CMP
//                synchroniser: the decision at edge E+4 uses CMP as it was
//                at edge E+2.
//   decisions    edges 10, 14, 18, 22, 26
//   DONE/CAL_ERR on edge 26, the same edge as the bit-0 decision.
// POR_N rise to DONE: 26 edges, i.e. 25 to 26 clock periods (500-520 ns at
// 50 MHz), within the 28-cycle budget ("eband_pa: architecture, ports and
// budgets", section "Operating point and budgets").
//
// Property kept for the benches: the next lower bit is set on the same edge
// as the decision on the current bit. Since the reset code 10000 has bit 3
// clear, code[3] rises for the first time exactly at the first decision
// (edge 10), whichever way that decision went. A bench finds the first
// decision by that rise.
//
// A final code of 00000 or 11111 is a range end ("Design review of the
// plan", R7): CAL_ERR rises and DONE stays low. Any other final code raises DONE. CODE, DONE and
// CAL_ERR then hold until POR_N falls.
//
// Synthesisable: one clock, no initial blocks, no delays; the only
// asynchronous reset is the POR_N path (por_n itself into the synchroniser,
// its synchronised copy run_n into the rest).

`timescale 1ns / 1ns

module pa_cal (
    input  logic       clk,
    input  logic       por_n,    // asynchronous, active low power-good
    input  logic       cmp,      // asynchronous: 1 = replica current > reference
    output logic [4:0] code,     // bias DAC code
    output logic       done,     // calibration finished, amplifier enabled
    output logic       cal_err   // search ended on a range end (00000 or 11111)
);

    localparam logic [4:0] CODE_RESET = 5'b10000;  // mid-scale: the "before calibration" bias

    // ---- POR_N: asynchronous assert, synchronous de-assert (2 flops) ----
    logic [1:0] por_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) por_sync <= 2'b00;
        else        por_sync <= {por_sync[0], 1'b1};
    end
    assign run_n = por_sync[1];

    // ---- CMP: 2-flop synchroniser (continuous-time comparator output) ----
    logic [1:0] cmp_sync;
    logic       cmp_s;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) cmp_sync <= 2'b00;
        else        cmp_sync <= {cmp_sync[0], cmp};
    end
    assign cmp_s = cmp_sync[1];

    // ---- Search ----
    typedef enum logic [1:0] {
        SETTLE = 2'd0,   // 4 cycles at the reset code
        SEARCH = 2'd1,   // 4 cycles a bit: 2 settle + 2 synchroniser, then decide
        FINISH = 2'd2    // code held; DONE or CAL_ERR
    } state_t;

    state_t     state;
    logic [1:0] cnt;     // cycle within the current 4-cycle step
    logic [4:0] mask;    // one-hot: the bit under test

    // The decision on the bit under test, and the next lower bit set with it.
    logic [4:0] code_kept;
    logic [4:0] code_next;
    assign code_kept = cmp_s ? (code & ~mask) : code;   // clear if replica > reference
    assign code_next = code_kept | (mask >> 1);          // set the next lower bit (none after bit 0)

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state   <= SETTLE;
            cnt     <= 2'd0;
            mask    <= 5'b10000;
            code    <= CODE_RESET;
            done    <= 1'b0;
            cal_err <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    cnt <= cnt + 2'd1;
                    if (cnt == 2'd3) state <= SEARCH;   // edge 6: bit 4 stands set
                end
                SEARCH: begin
                    cnt <= cnt + 2'd1;
                    if (cnt == 2'd3) begin                 // decision edge
                        code <= code_next;
                        mask <= mask >> 1;
                        if (mask[0]) begin                 // bit 0 decided: the search ends
                            state <= FINISH;
                            if (code_next == 5'b00000 || code_next == 5'b11111)
                                cal_err <= 1'b1;           // range end: R7
                            else
                                done <= 1'b1;
                        end
                    end
                end
                default: ;                                 // FINISH: hold until POR_N falls
            endcase
        end
    end

endmodule
