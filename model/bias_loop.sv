// Bias loop model
//
// The bias loop of eband_pa in real numbers, driven by the real pa_cal: the
// bias DAC, Qref, the three base feeds, the cell's 40 power fingers and the
// 8 replica fingers with their area and ballast draws, and the comparator
// with its offset. It gives the cell's Iq (run mode) and the replica's
// current (search mode) at each code, and the comparator's output.
//
// Each finger is an exponential device behind its ballast Rb. Voltages in
// Vt, currents relative to the nominal finger current at the code, a finger
// of area a and ballast r*Rb on a node u above its nominal voltage carries
//
//     ln(i/a) + x*(r*i - 1) + k*(i/a - 1) = u                       (1)
//
// x = IB*Rb/Vt is the ballast's drop. k holds the device's own emitter and
// base resistance (scaled 1/a by the kit's area draw) less its
// self-heating (Rth also scales 1/a). Small draws give
//
//     di/i = s*da/a - (1 - s)*dr/r,   s = (1 + k)/(1 + x + k)           (2)
//
// which is area^(1/(1+x)) when k = 0. scripts/fit_bias.tcl measures x and
// s on one finger as drawn and sets k = (s*(1 + x) - 1)/(1 - s).
//
// The loop forces Qref's current to the DAC's, so Qref's own draw sets the
// common base potential vb; each group of fingers then sits on vb less its
// feed's drop y*rho*mean(i), y = RF*N*IB/Vt, the same for all three feeds
// at nominal:
//
//     vb = u_ref(i_dac) + y*(rho_c*i_dac - 1)                            (3)
//     u_group = vb - y*(rho_group*mean_group(i) - 1)                     (4)
//
// Iq = Iq_nom(code)*mean_cell(i), Irep = Irep_nom(code)*mean_rep(i). The
// nominal currents are the fit's lines against the code; x, k and y scale
// with the code's current. The DAC is 56 + code unit sources from IREF,
// bit k 2^k units, each unit drawn. The comparator trips at
//
//     Irep > Ithr * (IREF/25 uA) * rref_scale * (1 + e_cmp)              (5)
//
// and the DAC follows IREF too, so IREF's own error moves only the target.
// The comparator answers t_cmp after a code step; an overdrive under
// ov_hold leaves its last answer standing: the comparator is too slow to
// resolve it within the two cycles the logic allows (0: ideal). ov_hold is
// the overdrive at which the comparator alone, stepped from a code beyond
// the trip, takes the 40 ns to the logic's sample less the replica's half
// response.
//
// Usage: load_corner(name) takes a row of the corner table below, or with
// "fit" no row; plusargs +NAME=value (the parameters' names) override it,
// and "fit" wants all ten; draw(seed) draws one die. Seed 0 is the die
// without mismatch.

`timescale 1ns / 1ps

module bias_loop (
    input  logic [4:0] code,       // the DAC code, from pa_cal
    input  logic       done,       // run mode: the cell on, the replica off
    output logic       cmp = 1'b0, // 1: the replica's current exceeds the threshold
    output real        iq_ma,      // the cell's current (mA): Iq at the code in run mode, else 0
    output real        irep_ma     // the replica's current (mA) at the code in search mode, else 0
);

    localparam int  N         = 40;     // power fingers
    localparam int  NR        = 8;      // replica fingers
    localparam int  UNITS_OFF = 56;     // the DAC's offset units
    localparam real IQ_TARGET = 24.0;   // mA

    // ---- Corner parameters (scripts/fit_bias.tcl) ----
    real iq16_ma;    // Iq at code 16, run mode, no mismatch
    real iq_step;    // its step a code, over iq16_ma
    real ir16_ma;    // (N/Nr) Irep at code 16, search mode, no mismatch
    real ir_step;    // its step a code, over ir16_ma
    real x16;        // IB*Rb/Vt of a power finger at code 16
    real kappa16;    // k of (1) at code 16
    real y16;        // the feed's drop RF*N*IB/Vt at code 16
    real ithr_ma;    // the comparator's trip in Irep at 25 uA
    real sig_cmp;    // its offset sigma over the trip
    real ov_hold;    // the overdrive it resolves in time (over the trip)

    // ---- Mismatch sigmas: the kit's draws (200 instances each, tt) ----
    real sig_area = 0.10;     // npn13G2: area = agauss(1, 0.1, 1)
    real sig_rb   = 0.0094;   // Rb, rhigh 0.5/68 um
    real sig_rf   = 0.0091;   // RF, rppd 2/1.4 um
    real sig_rfr  = 0.0037;   // RF*N/Nr, rppd 2/8.1 um
    real sig_rfc  = 0.0065;   // RF*N, rppd 0.5/16.73 um
    real sig_unit = 0.022;    // a DAC unit source, hv PMOS 3/0.6 um at 8.9 uA
    real sig_gain = 0.0128;   // the DAC's reference (3 units) and its IREF copy (0.2 %)
    real sig_iref = 0.0025;   // the bench's reference mirror, hv PMOS 20/4 um pair

    // ---- Stimulus and knobs ----
    real iref_ua    = 25.0;   // the bench's reference
    real rref_scale = 1.0;    // the comparator's Rref/Rs over its design value
    real t_cmp      = 20.0;   // ns from a code step to the comparator's output

    // ---- Draws of one die ----
    real a_cell[N], r_cell[N], a_rep[NR], r_rep[NR];
    real a_ref, r_ref, rho_f, rho_r, rho_c;
    real e_bit[5], e_off, e_gain, e_cmp, e_iref;
    int  drawn = 0;           // bumped by each draw

    // ---- Corner table: scripts/fit_bias.tcl on the extracted core (bench cal_model) ----
    // Corner fit takes every parameter from its plusarg.
    task automatic load_corner(input string name);
        //                                   iq16_ma  iq_step     ir16_ma  ir_step     x16      kappa16  y16     ithr_ma sig_cmp    ov_hold
        if      (name == "tt")        row(23.7560, 1.3956e-02, 23.7581, 1.3963e-02,  7.1156, 1.9626, 0.2787, 4.8233, 2.016e-03, 1.47e-03);
        else if (name == "slow_cold") row(23.8998, 1.4149e-02, 23.9031, 1.4155e-02, 13.7189, 3.3955, 0.4194, 4.8119, 1.851e-03, 1.38e-03);
        else if (name == "slow_hot")  row(23.7149, 1.4054e-02, 23.7056, 1.4053e-02, 16.5781, 3.7017, 0.6458, 4.8138, 1.820e-03, 1.89e-03);
        else if (name == "fast_cold") row(23.8190, 1.3856e-02, 23.8236, 1.3862e-02,  2.5175, 1.0728, 0.1084, 4.8301, 2.248e-03, 1.27e-03);
        else if (name == "fast_hot")  row(23.8215, 1.3790e-02, 23.8173, 1.3798e-02,  3.0270, 1.0125, 0.1656, 4.8309, 2.210e-03, 1.71e-03);
        else if (name != "fit") $fatal(1, "bias_loop: no corner %s", name);
        if (plusargs() != 10 && name == "fit") $fatal(1, "bias_loop: corner fit wants all ten parameters as plusargs");
    endtask

    task automatic row(input real iq16, iqs, ir16, irs, x, k, y, ithr, scmp, hold);
        iq16_ma = iq16; iq_step = iqs; ir16_ma = ir16; ir_step = irs;
        x16 = x; kappa16 = k; y16 = y; ithr_ma = ithr; sig_cmp = scmp; ov_hold = hold;
    endtask

    // Override parameters from plusargs; return how many were given
    function automatic int plusargs();
        int n;
        n = 0;
        n += $value$plusargs("iq16_ma=%f", iq16_ma);
        n += $value$plusargs("iq_step=%f", iq_step);
        n += $value$plusargs("ir16_ma=%f", ir16_ma);
        n += $value$plusargs("ir_step=%f", ir_step);
        n += $value$plusargs("x16=%f", x16);
        n += $value$plusargs("kappa16=%f", kappa16);
        n += $value$plusargs("y16=%f", y16);
        n += $value$plusargs("ithr_ma=%f", ithr_ma);
        n += $value$plusargs("sig_cmp=%f", sig_cmp);
        n += $value$plusargs("ov_hold=%f", ov_hold);
        return n;
    endfunction

    // ---- Random numbers: the die's own seed variable ----
    integer sv;

    function automatic real gauss(input real sigma);
        return sigma * $dist_normal(sv, 0, 1000000) / 1.0e6;
    endfunction

    // Draw one die; the same seed gives the same die at every corner
    task automatic draw(input int seed);
        sv = seed * 32'h9E3779B1 ^ 32'h0E8A0073;
        for (int j = 0; j < N; j++)  begin a_cell[j] = 1.0 + gauss(sig_area); r_cell[j] = 1.0 + gauss(sig_rb); end
        for (int j = 0; j < NR; j++) begin a_rep[j]  = 1.0 + gauss(sig_area); r_rep[j]  = 1.0 + gauss(sig_rb); end
        a_ref = 1.0 + gauss(sig_area); r_ref = 1.0 + gauss(sig_rb);
        rho_f = 1.0 + gauss(sig_rf); rho_r = 1.0 + gauss(sig_rfr); rho_c = 1.0 + gauss(sig_rfc);
        for (int b = 0; b < 5; b++) e_bit[b] = gauss(sig_unit / $sqrt(real'(2 ** b)));
        e_off  = gauss(sig_unit / $sqrt(real'(UNITS_OFF)));
        e_gain = gauss(sig_gain);
        e_cmp  = gauss(sig_cmp);
        e_iref = gauss(sig_iref);
        // Seed 0: the nominal die
        if (seed == 0) begin
            foreach (a_cell[j]) begin a_cell[j] = 1.0; r_cell[j] = 1.0; end
            foreach (a_rep[j])  begin a_rep[j]  = 1.0; r_rep[j]  = 1.0; end
            a_ref = 1.0; r_ref = 1.0; rho_f = 1.0; rho_r = 1.0; rho_c = 1.0;
            foreach (e_bit[b]) e_bit[b] = 0.0;
            e_off = 0.0; e_gain = 0.0; e_cmp = 0.0; e_iref = 0.0;
        end
        drawn++;
    endtask

    // ---- Equations ----
    // Solve (1) for i by Newton's method
    function automatic real finger(input real a, r, x, k, u);
        real i, f;
        i = 1.0;
        for (int n = 0; n < 40; n++) begin
            f = $ln(i / a) + x * (r * i - 1.0) + k * (i / a - 1.0) - u;
            i = i - f / (1.0 / i + x * r + k / a);
            if (i < 1.0e-3) i = 1.0e-3;
            if (f < 1.0e-12 && f > -1.0e-12) break;
        end
        return i;
    endfunction

    // The mean of a group on vb, its feed's drop solved with it, (4)
    function automatic real group_mean(input bit rep, input real x, k, y, vb);
        real m, m_old, sum, rho;
        int  n;
        n   = rep ? NR : N;
        rho = rep ? rho_r : rho_f;
        m   = 1.0;
        for (int it = 0; it < 30; it++) begin
            m_old = m;
            sum   = 0.0;
            for (int j = 0; j < n; j++)
                sum += rep ? finger(a_rep[j], r_rep[j], x, k, vb - y * (rho * m - 1.0))
                           : finger(a_cell[j], r_cell[j], x, k, vb - y * (rho * m - 1.0));
            m = sum / n;
            if (m - m_old < 1.0e-10 && m_old - m < 1.0e-10) break;
        end
        return m;
    endfunction

    // The DAC's current over its nominal at a code: unit draws, gain, IREF
    function automatic real dac_ratio(input logic [4:0] c);
        real units;
        units = UNITS_OFF * (1.0 + e_off);
        for (int b = 0; b < 5; b++)
            if (c[b]) units += (2 ** b) * (1.0 + e_bit[b]);
        return (1.0 + e_gain) * (iref_ua / 25.0) * (1.0 + e_iref) * units / (UNITS_OFF + c);
    endfunction

    // The common base potential vb from Qref at the DAC's current, (3)
    function automatic real base_potential(input logic [4:0] c, input real x, k, y);
        real id;
        id = dac_ratio(c);
        return $ln(id / a_ref) + x * (r_ref * id - 1.0) + k * (id / a_ref - 1.0) + y * (rho_c * id - 1.0);
    endfunction

    // The cell's Iq at a code (mA)
    function automatic real iq_at(input logic [4:0] c);
        real nom, sc;
        nom = iq16_ma * (1.0 + iq_step * (real'(c) - 16.0));
        sc  = nom / iq16_ma;
        return nom * group_mean(1'b0, x16 * sc, kappa16 * sc, y16 * sc, base_potential(c, x16 * sc, kappa16 * sc, y16 * sc));
    endfunction

    // The replica's current at a code (mA)
    function automatic real irep_at(input logic [4:0] c);
        real nom, sc;
        nom = ir16_ma * (1.0 + ir_step * (real'(c) - 16.0));
        sc  = nom / ir16_ma;
        return nom * real'(NR) / N * group_mean(1'b1, x16 * sc, kappa16 * sc, y16 * sc, base_potential(c, x16 * sc, kappa16 * sc, y16 * sc));
    endfunction

    // The comparator's trip in Irep (mA), (5)
    function automatic real threshold();
        return ithr_ma * (iref_ua / 25.0) * (1.0 + e_iref) * rref_scale * (1.0 + e_cmp);
    endfunction

    // Figures of one die at a final code, in %
    function automatic real iq_err_pct(input logic [4:0] c);
        return 100.0 * (iq_at(c) / IQ_TARGET - 1.0);
    endfunction

    function automatic real precal_err_pct();
        return 100.0 * (real'(N) / NR * irep_at(5'd16) / IQ_TARGET - 1.0);
    endfunction

    function automatic real track_pct(input logic [4:0] c);
        return 100.0 * (iq_at(c) / (real'(N) / NR * irep_at(c)) - 1.0);
    endfunction

    // ---- The loop at the code ----
    initial begin
        string name;
        name = "tt";
        void'($value$plusargs("corner=%s", name));
        load_corner(name);
        draw(0);
    end

    // Only the CB rails switch: the cell runs while DONE is high, the replica otherwise
    always @(code or done or drawn) if (drawn > 0) begin
        real ov;
        iq_ma   = done === 1'b1 ? iq_at(code) : 0.0;
        irep_ma = done === 1'b1 ? 0.0 : irep_at(code);
        ov      = irep_ma / threshold() - 1.0;
        if (ov > ov_hold)        cmp <= #(t_cmp) 1'b1;
        else if (ov <= -ov_hold) cmp <= #(t_cmp) 1'b0;
    end

endmodule
