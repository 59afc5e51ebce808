// Compression sweep of the envelope model
//
// Each input power runs alone from the operating point for t_settle; the
// figures are read at its end (settled) and as a mean over a window
// [t_win0, t_win1] (the window of a transistor run, for comparison).
// Plusargs: params, family, out (file names); pin_lo, pin_hi, pin_step
// (dBm available); t_settle, t_win0, t_win1, dt (s).
// Writes one line a power: pin_dbm pout_dbm phase_deg i0_a ib_a pdc_w
// pout_win_dbm vb_v dtemp_k, then "end".

`timescale 1ps / 1fs

module pa_sweep_tb;

    pa_env env ();

    string pfile, ffile, ofile;
    real   pin_lo, pin_hi, pin_step, t_settle, t_win0, t_win1, dt;

    // Read a real plusarg or stop
    function automatic real arg(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "pa_sweep_tb: +%s= is missing", name);
        return v;
    endfunction

    initial begin
        int    fd, nsteps, k;
        real   pin, t, acc, nacc;
        if (!$value$plusargs("params=%s", pfile)) $fatal(1, "pa_sweep_tb: +params= is missing");
        if (!$value$plusargs("family=%s", ffile)) $fatal(1, "pa_sweep_tb: +family= is missing");
        if (!$value$plusargs("out=%s", ofile)) $fatal(1, "pa_sweep_tb: +out= is missing");
        pin_lo = arg("pin_lo"); pin_hi = arg("pin_hi"); pin_step = arg("pin_step");
        t_settle = arg("t_settle"); t_win0 = arg("t_win0"); t_win1 = arg("t_win1"); dt = arg("dt");
        env.load(pfile, ffile);
        env.anchor();
        env.small_signal_ref();
        fd = $fopen(ofile, "w");
        if (fd == 0) $fatal(1, "pa_sweep_tb: cannot write %s", ofile);
        nsteps = int'($ceil(t_settle / dt));
        for (pin = pin_lo; pin <= pin_hi + 1e-9; pin += pin_step) begin
            // Run one input power from the operating point
            env.reset_state();
            env.pin_w = 10.0 ** ((pin - 30.0) / 10.0);
            env.harmonics(env.k_in * $sqrt(env.pin_w), 40);
            acc = 0.0; nacc = 0.0;
            for (k = 1; k <= nsteps; k++) begin
                #(dt * 1e12);
                env.step(dt, 2);
                t = k * dt;
                if (t > t_win0 && t <= t_win1) begin acc += env.pout_w; nacc += 1.0; end
            end
            if (nacc < 1.0) $fatal(1, "pa_sweep_tb: the window holds no step");
            $fdisplay(fd, "%.3f %.6f %.4f %.6e %.6e %.6e %.6f %.6f %.4f", pin,
                      10.0 * $log10(env.pout_w * 1e3), env.phase_deg, env.i0, env.ibase,
                      env.pdc_w, 10.0 * $log10(acc / nacc * 1e3), env.vb, env.dtemp);
        end
        $fdisplay(fd, "end");
        $fclose(fd);
        $finish;
    end

endmodule
