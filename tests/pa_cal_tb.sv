// pa_cal self-checking bench
//
// Self-checking bench of the calibration logic pa_cal.
//
// Compile and run (Icarus Verilog 13), from the project root:
//   mkdir -p build/logic
//   iverilog -g2012 -Wall -s pa_cal_tb -o build/logic/pa_cal_tb.vvp tests/pa_cal_tb.sv model/bias_loop.sv rtl/pa_cal.sv
//   vvp -n build/logic/pa_cal_tb.vvp
// (the rule in model/cal.mk).
// Prints "failures = N", "misses = M" and "N passed, F failed, M listed
// misses of the bias loop"; ends in $fatal (exit 1) when any check failed,
// in $finish (exit 0) otherwise. A listed miss fails nothing.
//
// Comparator model: for a target t (real, in code units) CMP = (code > t),
// i.e. the replica current exceeds the reference when the code is above the
// target, after a delay cmp_dly < 2 clock cycles. An ideal comparator thus
// leaves the search on floor(t). In the noisy mode CMP flips at random while
// |code - t| < 1, on a 7.3 ns tick that is asynchronous to the 20 ns clock.
//
// Bias-loop cases: the comparator is then the real-number model of the bias
// loop (model/bias_loop.sv) at each corner's fitted parameters and seeded
// mismatch draws; the search must act on the answers it sampled and end
// with the replica within half a step of its target, and a target out of
// the DAC's range must raise CAL_ERR with DONE low. A die that ends past
// half a step because the comparator left an overdrive under ov_hold
// unresolved at the logic's sample is a property of the loop, not of the
// logic: it is a listed miss (known_misses), printed as "MISS ...".
//
// Reset: POR_N is unknown at power-up and falls at 1 ns; from then on a
// monitor samples code, done and cal_err 1 ps after every change of them,
// of POR_N and of the clock, and any X or Z is a failure.
//
// Timing checked (see the header of pa_cal): counted in rising clock edges
// after POR_N rises, code[3] first rises on edge 10 (the first decision) and
// DONE or CAL_ERR on edge 26 (limit 28).

`timescale 1ns/1ps

module pa_cal_tb;

    localparam realtime TCLK        = 20.0;   // 50 MHz
    localparam int      EDGES_DONE  = 26;     // design value: POR_N rise to DONE
    localparam int      EDGES_LIMIT = 28;     // budget (architecture, "Operating point and budgets")
    localparam int      EDGES_C3    = 10;     // first decision
    localparam int      TIMEOUT     = 100;    // edges before a search counts as hung

    // ---- DUT ----
    logic       clk   = 1'b0;
    logic       por_n;           // unknown until the supervisor drives it, at 1 ns
    logic       cmp   = 1'b0;
    logic [4:0] code;
    logic       done, cal_err;

    logic       cmp_dut;         // what pa_cal sees
    logic       cmp_model;
    bit         use_model = 1'b0;  // the bias-loop model drives CMP
    bit         force_cmp = 1'b0;  // cmp_force drives CMP (unknown levels)
    logic       cmp_force = 1'b0;

    pa_cal dut (.clk(clk), .por_n(por_n), .cmp(cmp_dut), .code(code), .done(done), .cal_err(cal_err));

    // ---- The bias loop's model, fed only while it is in use ----
    bias_loop m (.code(use_model ? code : 5'b10000), .done(use_model ? done : 1'b0),
                 .cmp(cmp_model), .iq_ma(), .irep_ma());

    assign cmp_dut = force_cmp ? cmp_force : (use_model ? cmp_model : cmp);

    always #(TCLK / 2) clk = ~clk;

    // ---- Random numbers: one fixed seed for the whole bench ----
    integer seed = 32'h0E8A_0073;

    function automatic real urand(input real lo, input real hi);
        return lo + (hi - lo) * ($urandom(seed) % 1000000) / 1000000.0;
    endfunction

    // ---- Comparator model ----
    real     t_target = 15.5;  // target in code units
    realtime cmp_dly  = 5.0;   // comparator delay, < 2 cycles
    bit      noisy    = 1'b0;  // flip at random while |code - t| < 1
    logic [4:0] code_seen = 5'b10000;  // the code as the comparator sees it
    bit      tick = 1'b0;

    always @(code) code_seen <= #(cmp_dly) code;
    always #7.3 tick = ~tick;  // asynchronous to the clock

    always @(code_seen or t_target or tick or noisy) begin
        if (noisy && ((real'(code_seen) - t_target) < 1.0) && ((t_target - real'(code_seen)) < 1.0))
            cmp = $urandom(seed) % 2;
        else
            cmp = (real'(code_seen) > t_target);
    end

    // ---- Edge counting from each rise of POR_N ----
    int edges      = 0;   // rising clock edges since POR_N rose
    int c3_edge    = -1;  // edge of the first rise of code[3]
    int done_edge  = -1;  // edge of the rise of DONE
    int err_edge   = -1;  // edge of the rise of CAL_ERR

    always @(posedge por_n) begin
        edges = 0; c3_edge = -1; done_edge = -1; err_edge = -1;
    end
    always @(posedge clk) edges++;
    always @(posedge code[3]) if (por_n && c3_edge < 0) c3_edge = edges;
    always @(posedge done)    if (por_n) done_edge = edges;
    always @(posedge cal_err) if (por_n) err_edge = edges;

    // ---- Pass/fail bookkeeping ----
    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // ---- Listed misses of the bias loop (not of the logic) ----
    // A model case whose final code lies past half a step of its target
    // because the comparator could not resolve its overdrive by the
    // logic's sample. Each stands in signoff/pending; one not listed here,
    // or listed and met, is a failure.
    string known_misses[$] = '{
        "tt 1", "tt 9", "tt 11", "tt 16",
        "slow_cold 8", "slow_cold 12",
        "slow_hot 3", "slow_hot 5", "slow_hot 19",
        "fast_cold 6",
        "fast_hot 4", "fast_hot 5", "fast_hot 12"
    };
    int n_miss = 0;

    function automatic bit listed(input string name);
        foreach (known_misses[i]) if (known_misses[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    // ---- The comparator's answers as pa_cal samples them ----
    // Bit 4-k stands set from edge 6+4k; its decision uses CMP as it was at
    // edge 8+4k (two edges of settling, two through the synchroniser).
    logic [4:0] seen_code[5];
    logic       seen_cmp[5];

    always @(posedge clk) begin
        #0.001;
        if (por_n === 1'b1 && edges >= 8 && edges <= 24 && edges % 4 == 0) begin
            seen_code[(edges - 8) / 4] = code;
            seen_cmp[(edges - 8) / 4]  = cmp_dut;
        end
    end

    // ---- Reset monitor: no X or Z on the outputs from POR_N's first low on ----
    bit      por_seen_low  = 1'b0;
    int      n_unknown     = 0;
    realtime first_unknown = 0.0;

    initial forever begin
        @(code or done or cal_err or por_n or clk);
        #0.001;
        if (por_n === 1'b0) por_seen_low = 1'b1;
        // Reduce by XOR: Icarus 13's $isunknown reads a concatenation as unknown
        if (por_seen_low && (^{code, done, cal_err}) === 1'bx) begin
            if (n_unknown == 0) first_unknown = $realtime;
            n_unknown++;
        end
    end

    // ---- Helpers ----
    function automatic int floor_code(input real t);
        int f;
        f = $rtoi(t);              // truncates toward zero
        if (real'(f) > t) f--;
        if (f < 0)  f = 0;
        if (f > 31) f = 31;
        return f;
    endfunction

    // A new comparator delay, taken once the code has been still for two
    // cycles: a change while a delayed update is pending would let the old,
    // longer delay land after a newer, shorter one (a non-causal comparator).
    task automatic set_cmp_dly(input realtime d);
        #(2 * TCLK);
        cmp_dly = d;
    endtask

    // POR_N low now (asynchronous), for the time given.
    task automatic por_low(input realtime width);
        por_n = 1'b0;
        #(width);
    endtask

    // Raise POR_N at a phase (ns after a falling clock edge) that avoids
    // the rising edges, then wait for DONE or CAL_ERR or the timeout.
    // Returns 1 if the search ended.
    task automatic release_and_wait(input realtime phase, output bit ended);
        @(negedge clk);
        #(phase);
        por_n = 1'b1;
        ended = 1'b0;
        while (!ended && edges < TIMEOUT) begin
            @(posedge clk);
            #1;
            ended = done || cal_err;
        end
    endtask

    // One whole calibration against target t; checks the result.
    task automatic calibrate(input real t, input string tag, input bit expect_exact);
        bit   ended;
        int   want;
        string s;
        t_target = t;
        por_low(3 * TCLK);
        release_and_wait(urand(0.5, 9.5), ended);
        want = floor_code(t);
        s = $sformatf("%s t=%0.3f dly=%0.3f", tag, t, cmp_dly);
        check(ended, {s, ": search ended"});
        if (!ended) return;
        if (want >= 1 && want <= 30) begin
            if (expect_exact)
                check(code == want[4:0], $sformatf("%s: code %0d, want %0d", s, code, want));
            check(done && !cal_err, $sformatf("%s: done=%b cal_err=%b, want 1 0", s, done, cal_err));
            check(done_edge == EDGES_DONE && done_edge <= EDGES_LIMIT,
                  $sformatf("%s: DONE on edge %0d, want %0d", s, done_edge, EDGES_DONE));
        end else begin
            check(code == want[4:0], $sformatf("%s: code %0d, want range end %0d", s, code, want));
            check(cal_err && !done, $sformatf("%s: done=%b cal_err=%b, want 0 1 (R7)", s, done, cal_err));
            check(err_edge == EDGES_DONE, $sformatf("%s: CAL_ERR on edge %0d, want %0d", s, err_edge, EDGES_DONE));
        end
        check(c3_edge == EDGES_C3, $sformatf("%s: code[3] first rose on edge %0d, want %0d", s, c3_edge, EDGES_C3));
    endtask

    // One whole calibration on the bias-loop model (the corner and die
    // already loaded); checks that it ends and returns the final code.
    task automatic calibrate_model(input string s, output bit ended);
        por_low(3 * TCLK);
        release_and_wait(urand(0.5, 9.5), ended);
        check(ended, {s, ": search ended"});
    endtask

    // After the search: the outputs hold for n cycles while CMP keeps moving.
    task automatic check_hold(input int n, input string tag);
        logic [4:0] c0; logic d0, e0; bit same;
        c0 = code; d0 = done; e0 = cal_err; same = 1'b1;
        repeat (n) begin
            @(negedge clk);
            cmp = ~cmp;      // disturb the comparator between its model updates
            if (code !== c0 || done !== d0 || cal_err !== e0) same = 1'b0;
        end
        check(same, {tag, ": outputs held after the search"});
    endtask

    // ---- Cases ----
    initial begin : main
        bit ended;
        int want;
        realtime dlys[6];
        $timeformat(-9, 3, " ns", 0);

        // 0. Reset: POR_N unknown at power-up falls at 1 ns, CMP unknown (X,
        //    then Z) while it is low: the outputs take the reset values at
        //    once and hold them.
        begin : reset_start
            bit held;
            force_cmp = 1'b1; cmp_force = 1'bx;
            #1 por_n = 1'b0;
            #0.5;
            check(code === 5'b10000 && done === 1'b0 && cal_err === 1'b0,
                  $sformatf("POR_N falls from unknown: code %b done %b cal_err %b at once, want 10000 0 0", code, done, cal_err));
            held = 1'b1;
            repeat (10) begin
                @(negedge clk);
                if (code !== 5'b10000 || done !== 1'b0 || cal_err !== 1'b0) held = 1'b0;
                cmp_force = (cmp_force === 1'bx) ? 1'bz : 1'bx;
            end
            check(held, "POR_N low, CMP unknown: code 10000, done 0, cal_err 0 for 10 cycles");
            force_cmp = 1'b0;
        end

        // 1. POR_N held low: reset code held, DONE and CAL_ERR low, CMP moving.
        begin : held_low
            bit held;
            held = 1'b1;
            por_n = 1'b0;
            noisy = 1'b1; t_target = 16.0;   // the comparator toggles at the reset code
            repeat (60) begin
                @(negedge clk);
                if (code !== 5'b10000 || done !== 1'b0 || cal_err !== 1'b0) held = 1'b0;
            end
            noisy = 1'b0;
            check(held, "POR_N held low: code 10000, done 0, cal_err 0 for 60 cycles");
        end

        // 2. Every target code 1..30: at the code, mid-LSB and just below the next.
        set_cmp_dly(5.0);
        for (int k = 1; k <= 30; k++) begin
            calibrate(real'(k),        "target", 1'b1);
            calibrate(real'(k) + 0.5,  "target", 1'b1);
            calibrate(real'(k) + 0.99, "target", 1'b1);
        end
        check_hold(40, "target 30.99");

        // 3. Targets at and beyond the range ends (R7): CAL_ERR, not DONE.
        begin : range_ends
            real ends[10];
            ends = '{-5.0, -0.5, 0.0, 0.5, 0.999, 31.0, 31.5, 32.0, 40.0, 1000.0};
            foreach (ends[i]) begin
                calibrate(ends[i], "range end", 1'b1);
                check_hold(10, $sformatf("range end t=%0.3f", ends[i]));
            end
        end

        // 4. POR_N pulse in mid-search: reset at once, then a fresh search.
        begin : por_pulse
            int at_edge[7];
            at_edge = '{1, 3, 8, 10, 17, 25, 30};   // 30: after DONE (rerun on every rise)
            foreach (at_edge[i]) begin
                real t_a, t_b;
                t_a = 7.5 + i; t_b = 23.5 - i;
                t_target = t_a;
                por_low(3 * TCLK);
                @(negedge clk); #4.1; por_n = 1'b1;
                while (edges < at_edge[i]) @(posedge clk);
                #3.3;                                   // asynchronous to the clock
                por_n = 1'b0;
                #0.5;
                check(code == 5'b10000 && !done && !cal_err,
                      $sformatf("POR_N pulse after edge %0d: reset at once (code %b done %b)",
                                at_edge[i], code, done));
                t_target = t_b;                          // the new search must see the new target
                #4.0;
                por_n = 1'b1;
                ended = 1'b0;
                while (!ended && edges < TIMEOUT) begin
                    @(posedge clk); #1; ended = done || cal_err;
                end
                want = floor_code(t_b);
                check(ended && code == want[4:0] && done && !cal_err,
                      $sformatf("POR_N pulse after edge %0d: code %0d, want %0d", at_edge[i], code, want));
                check(done_edge == EDGES_DONE,
                      $sformatf("POR_N pulse after edge %0d: DONE on edge %0d after the pulse, want %0d",
                                at_edge[i], done_edge, EDGES_DONE));
            end
        end

        // 5. CMP asynchronous to the clock: delays from 1 ps to just under
        //    2 cycles, including changes at the clock edges, random phases.
        dlys = '{0.001, 3.3, 19.999, 20.0, 20.001, 39.9};
        foreach (dlys[i]) begin
            set_cmp_dly(dlys[i]);
            for (int k = 1; k <= 30; k++) calibrate(real'(k) + 0.5, "async cmp", 1'b1);
        end

        // 6. Noisy comparator: flips at random while |code - t| < 1. The final
        //    code c was tested "not above" and c+1 "above", so t-2 < c < t+1:
        //    within one code of floor(t). Targets 2..30 keep c inside 1..30.
        noisy = 1'b1;
        for (int n = 0; n < 200; n++) begin
            real t; int c; int f;
            set_cmp_dly(urand(0.01, 39.0));
            t        = urand(2.0, 29.99);
            t_target = t;
            por_low(urand(1.0, 50.0));
            release_and_wait(urand(0.5, 9.5), ended);
            c = code; f = floor_code(t);
            check(ended, $sformatf("noisy t=%0.3f: search ended", t));
            check(c >= f - 1 && c <= f + 1 && real'(c) > t - 2.0 && real'(c) < t + 1.0,
                  $sformatf("noisy t=%0.3f: code %0d not within one of %0d", t, c, f));
            check(done && !cal_err, $sformatf("noisy t=%0.3f: done=%b cal_err=%b", t, done, cal_err));
            check(done_edge == EDGES_DONE, $sformatf("noisy t=%0.3f: DONE on edge %0d", t, done_edge));
        end
        check_hold(40, "noisy");
        noisy = 1'b0;

        // 7. The bias-loop model at each corner, seeded dies. The logic's
        //    checks: DONE on edge 26, and the final code is the search over
        //    the answers that pa_cal sampled. The loop's: the replica ends
        //    within half a step of its target, the trip less half a step,
        //    Irep(c) <= trip < Irep(c+1). A die that misses this because
        //    the comparator left an overdrive under ov_hold unresolved at a
        //    sample is a listed miss; any other miss is a failure, and so
        //    is a wrong answer at a larger overdrive.
        begin : model_seeds
            string corners[5];
            corners = '{"tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"};
            set_cmp_dly(5.0);
            use_model = 1'b1;
            foreach (corners[i]) begin
                for (int seed = 1; seed <= 20; seed++) begin
                    real thr, lo, hi, step, pos, ov;
                    logic [4:0] c, sar;
                    string s, name, why;
                    bit unresolved, wrong, ok;
                    m.load_corner(corners[i]);
                    m.draw(seed);
                    name = $sformatf("%s %0d", corners[i], seed);
                    s = {"model ", name};
                    foreach (seen_cmp[k]) begin seen_cmp[k] = 1'bx; seen_code[k] = 5'bx; end
                    calibrate_model(s, ended);
                    if (!ended) continue;
                    c = code;
                    check(done && !cal_err, $sformatf("%s: code %0d, done=%b cal_err=%b, want 1 0", s, c, done, cal_err));
                    check(done_edge == EDGES_DONE, $sformatf("%s: DONE on edge %0d, want %0d", s, done_edge, EDGES_DONE));
                    // Search over the sampled answers
                    sar = 5'b10000; ok = 1'b1;
                    for (int k = 0; k < 5; k++) begin
                        if (seen_code[k] !== sar || seen_cmp[k] === 1'bx || seen_cmp[k] === 1'bz) ok = 1'b0;
                        if (seen_cmp[k] === 1'b1) sar[4 - k] = 1'b0;
                        if (k < 4) sar[3 - k] = 1'b1;
                    end
                    check(ok && c == sar, $sformatf("%s: code %0d, the search over the sampled answers gives %0d", s, c, sar));
                    // The comparator's answers against the overdrive at each sample
                    thr = m.threshold();
                    unresolved = 1'b0; wrong = 1'b0; why = "";
                    for (int k = 0; k < 5; k++) begin
                        ov = m.irep_at(seen_code[k]) / thr - 1.0;
                        if (seen_cmp[k] !== (ov > 0.0)) begin
                            if (ov <= m.ov_hold && ov >= -m.ov_hold) unresolved = 1'b1;
                            else wrong = 1'b1;
                            why = {why, $sformatf(" at code %0d: overdrive %+.3f %%, answer %b;", seen_code[k], 100.0 * ov, seen_cmp[k])};
                        end
                    end
                    check(!wrong, $sformatf("%s: the model's comparator answered wrong beyond ov_hold (%.3f %%):%s", s, 100.0 * m.ov_hold, why));
                    lo   = m.irep_at(c);
                    hi   = (c < 5'd31) ? m.irep_at(c + 5'd1) : 1.0e9;
                    step = hi - lo;
                    pos  = (lo - (thr - step / 2.0)) / step;
                    s = $sformatf("%s: code %0d, Irep %.5f mA, %+.3f steps from the target (trip %.5f mA less half a step)",
                                  s, c, lo, pos, thr);
                    if (lo <= thr && thr < hi)
                        check(!listed(name), {s, ": listed as a miss, met now; take it off the list and signoff/pending"});
                    else if (unresolved && listed(name)) begin
                        n_miss++;
                        $display("MISS %s; unresolved%s", s, why);
                    end else
                        check(1'b0, {s, unresolved ? ": unresolved, and not a listed miss;" : ": no unresolved answer;", why});
                end
            end
            use_model = 1'b0;
        end

        // 8. Targets out of the DAC's range on the model (the comparator's
        //    Rref/Rs at 0.6 and 1.5 times its design): code 00000 or 11111,
        //    CAL_ERR on edge 26, DONE low (R7).
        begin : model_range_ends
            string corners[5];
            real   scales[2];
            corners = '{"tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"};
            scales  = '{0.6, 1.5};
            use_model = 1'b1;
            foreach (corners[i]) foreach (scales[j]) begin
                string s;
                logic [4:0] want;
                m.load_corner(corners[i]);
                m.rref_scale = scales[j];
                m.draw(1);
                want = scales[j] < 1.0 ? 5'b00000 : 5'b11111;
                s = $sformatf("model %s, target x%.1f", corners[i], scales[j]);
                calibrate_model(s, ended);
                if (!ended) continue;
                check(code == want, $sformatf("%s: code %b, want %b", s, code, want));
                check(cal_err && !done, $sformatf("%s: done=%b cal_err=%b, want 0 1 (R7)", s, done, cal_err));
                check(err_edge == EDGES_DONE, $sformatf("%s: CAL_ERR on edge %0d, want %0d", s, err_edge, EDGES_DONE));
            end
            m.rref_scale = 1.0;
            use_model = 1'b0;
        end

        // 9. Reset monitor, over the whole bench
        check(n_unknown == 0, $sformatf("X or Z on code, done or cal_err after POR_N fell: %0d samples, the first at %t",
                                        n_unknown, first_unknown));

        // ---- Summary ----
        $display("failures = %0d", n_fail);
        $display("misses = %0d", n_miss);
        $display("%0d passed, %0d failed, %0d listed misses of the bias loop", n_pass, n_fail, n_miss);
        if (n_fail > 0) $fatal(1, "pa_cal_tb: %0d checks failed", n_fail);
        $finish;
    end

endmodule
