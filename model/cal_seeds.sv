// Calibration over many seeds
//
// The real pa_cal searching on the bias-loop model, one die a seed, at one
// corner or all five. For each seed: POR_N low for 3 cycles, then the
// search until DONE or CAL_ERR; the figures are read from the model at the
// final code.
//
// Plusargs:
//   +corners=NAME  tt, slow_cold, slow_hot, fast_cold, fast_hot, all (the five;
//                  default) or fit (every parameter from its plusarg)
//   +seeds=N       seeds first..first+N-1 (default 1000)
//   +first=S       the first seed (default 1)
//   +csv=DIR       write DIR/cal_seeds_CORNER.csv, a row a seed:
//                    seed           the die's seed
//                    iq_before_pct  Iq at the reset code over 24 mA, less 1 (%, signed),
//                                   as (N/Nr) Irep in search mode
//                    iq_after_pct   Iq at the final code over 24 mA, less 1 (%, signed)
//                    code           the final code
//                    cal_err        1 if the search ended on a range end (the cell stays off)
//                    track_pct      Iq over (N/Nr) Irep at the final code, less 1 (%)
//                    steps          Irep at the final code less the target, the trip
//                                   less half a step, in steps (ideal: -0.5 to +0.5)
//   and the model's parameter overrides (bias_loop.sv)
// Prints two lines a corner, the figures and their summary in words:
//   cal_seeds CORNER seeds N track_sigma_pct T iq_before_sigma_pct B0
//     iq_before_worst_pct B iq_after_mean_pct M iq_after_sigma_pct S
//     iq_after_worst_pct W worst_seed K code_min C0 code_max C1
//     cal_err_count E over_limit_count L past_half_count P step_worst Q
// Sigmas are about the mean over the seeds (n - 1); a worst is the largest
// |error|. The figures after calibration are over the seeds that end in
// DONE; over_limit_count counts those past 6 % and those with CAL_ERR;
// past_half_count the seeds whose code lies past half a step of the
// target, the comparator's unresolved overdrive (step_worst the farthest).

`timescale 1ns / 1ps

module cal_seeds;

    localparam realtime TCLK    = 20.0;   // 50 MHz
    localparam int      TIMEOUT = 100;    // cycles before a search counts as hung

    logic       clk   = 1'b0;
    logic       por_n = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       done, cal_err;
    real        iq_ma, irep_ma;

    pa_cal    dut (.clk(clk), .por_n(por_n), .cmp(cmp), .code(code), .done(done), .cal_err(cal_err));
    bias_loop m   (.code(code), .done(done), .cmp(cmp), .iq_ma(iq_ma), .irep_ma(irep_ma));

    always #(TCLK / 2) clk = ~clk;

    // Add x to a sum and a sum of squares
    task automatic acc(inout real s1, s2, input real x);
        s1 += x; s2 += x * x;
    endtask

    function automatic real sigma(input real s1, s2, input int n);
        return n > 1 ? $sqrt((s2 - s1 * s1 / n) / (n - 1)) : 0.0;
    endfunction

    function automatic real absr(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Run the seeds at one corner; print its line
    task automatic run_corner(input string corner, input int first, input int n, input string dir);
        int  fd, c0, c1, n_err, n_done, n_over, n_half, worst_seed, hung;
        real t, a, b, st, st2, sb, sb2, sa, sa2, worst, worst_b, thr, lo, hi, pos, worst_pos;
        m.load_corner(corner);
        fd = 0;
        if (dir != "") begin
            fd = $fopen({dir, "/cal_seeds_", corner, ".csv"}, "w");
            if (fd == 0) $fatal(1, "cal_seeds: can't write %s/cal_seeds_%s.csv", dir, corner);
            $fdisplay(fd, "seed,iq_before_pct,iq_after_pct,code,cal_err,track_pct,steps");
        end
        st = 0; st2 = 0; sb = 0; sb2 = 0; sa = 0; sa2 = 0; worst = 0; worst_b = 0; worst_pos = 0;
        worst_seed = 0; c0 = 31; c1 = 0; n_err = 0; n_done = 0; n_over = 0; n_half = 0; hung = 0;
        for (int s = first; s < first + n; s++) begin
            int cycles;
            m.draw(s);
            // Search from a fresh POR_N rise
            @(negedge clk); por_n = 1'b0;
            repeat (3) @(negedge clk);
            #3.1 por_n = 1'b1;
            cycles = 0;
            while (!(done || cal_err) && cycles < TIMEOUT) begin @(posedge clk); #1; cycles++; end
            if (!(done || cal_err)) begin hung++; continue; end
            b   = m.precal_err_pct();
            a   = m.iq_err_pct(code);
            t   = m.track_pct(code);
            thr = m.threshold();
            lo  = m.irep_at(code);
            hi  = code < 5'd31 ? m.irep_at(code + 5'd1) : lo * 1.014;
            pos = (lo - (thr - (hi - lo) / 2.0)) / (hi - lo);
            if (fd) $fdisplay(fd, "%0d,%.4f,%.4f,%0d,%0d,%.4f,%.4f", s, b, a, code, cal_err, t, pos);
            acc(st, st2, t);
            acc(sb, sb2, b);
            if (absr(b) > worst_b) worst_b = absr(b);
            if (code < c0) c0 = code;
            if (code > c1) c1 = code;
            if (cal_err) begin n_err++; n_over++; continue; end
            n_done++;
            acc(sa, sa2, a);
            if (absr(a) > worst) begin worst = absr(a); worst_seed = s; end
            if (absr(a) > 6.0) n_over++;
            if (absr(pos) > 0.5) n_half++;
            if (absr(pos) > worst_pos) worst_pos = absr(pos);
        end
        if (fd) $fclose(fd);
        if (hung > 0) $fatal(1, "cal_seeds: %s: %0d searches never ended", corner, hung);
        if (n_done < 2) $fatal(1, "cal_seeds: %s: %0d searches ended in DONE, want 2 or more", corner, n_done);
        $display({"cal_seeds %s seeds %0d track_sigma_pct %.4f iq_before_sigma_pct %.4f iq_before_worst_pct %.4f",
                  " iq_after_mean_pct %.4f iq_after_sigma_pct %.4f iq_after_worst_pct %.4f worst_seed %0d",
                  " code_min %0d code_max %0d cal_err_count %0d over_limit_count %0d past_half_count %0d step_worst %.4f"},
                 corner, n, sigma(st, st2, n), sigma(sb, sb2, n), worst_b,
                 sa / n_done, sigma(sa, sa2, n_done), worst, worst_seed,
                 c0, c1, n_err, n_over, n_half, worst_pos);
        $display({"%s: %0d seeds; Iq error before calibration sigma %.2f %% (worst %.2f %%), after sigma %.2f %%",
                  " (worst %.2f %%, seed %0d); tracking sigma %.2f %%; codes %0d-%0d; %0d CAL_ERR, %0d past 6 %%;",
                  " %0d codes past half a step (farthest %.2f step)"},
                 corner, n, sigma(sb, sb2, n), worst_b, sigma(sa, sa2, n_done), worst, worst_seed,
                 sigma(st, st2, n), c0, c1, n_err, n_over - n_err, n_half, worst_pos);
    endtask

    initial begin
        string corner, dir;
        string all[5];
        int n, first;
        corner = "all"; n = 1000; first = 1; dir = "";
        void'($value$plusargs("corners=%s", corner));
        void'($value$plusargs("seeds=%d", n));
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("csv=%s", dir));
        if (n < 2) $fatal(1, "cal_seeds: %0d seeds, want 2 or more", n);
        all = '{"tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"};
        if (corner == "all") foreach (all[i]) run_corner(all[i], first, n, dir);
        else run_corner(corner, first, n, dir);
        $finish;
    end

endmodule
