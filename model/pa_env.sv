// E-band PA envelope model
//
// Real-number model of the amplifier at its 73 GHz carrier. Every
// parameter comes from runs of the extracted core at one corner
// (scripts/model.tcl writes them): a file of "name value" lines, and the
// core's DC family, lines of "vb vc ic ib" on a grid, vb fastest.
//
// The equations, the whole core at once:
//   drive        v1 = k_in * sqrt(Pin)                base voltage, peak
//   base         vbe(th) = vb + phi*dT + v1*cos(th)    behind the ballast
//   collector    vc(th) = vc0 - Re(Zc * I1 * e^{j th}) the taps' load line
//   currents     ic(th) = Ic(vbe, vc), ib(th) = Ib(vbe, vc) from the family
//   harmonics    I1 = (1/pi) sum ic e^{-j th} dth,  I0 = mean ic,  IB = mean ib
//   output       Pout = |Zt I1|^2 / (2 * 50)
//   phase        arg S21 + arg(I1/I1ss) + ampm * (I0 - Iq)
//   bias state   Cn dvb/dt = (vf - vb)/Rb - IB/N,  vf = vm - Rf*IB
//   thermal      Cth ddT/dt = (I0*vce + IB*vbe)/N - dT/Rth
// RF does not see Rb (Cb shorts it at 73 GHz), so the family has the bases
// forced behind it; the slow states carry the self-bias that the rectified
// base current and the heat bring.

`timescale 1ps / 1fs

module pa_env #(parameter int M = 16);

    // ---- the corner's parameters ----
    real n_f;                 // power fingers
    real k_in;                // base volts per sqrt(W) of available input power
    real zc_re, zc_im;        // tap voltage per ampere of the core's current
    real zt_mag;              // output voltage per ampere
    real s21_db, s21_deg;     // small-signal S21 at the operating point
    real ampm;                // S21's phase against Iq, deg/A
    real iq, ib_q;            // operating point: collector and base currents
    real vb_q, dt_q;          // base behind the ballast, temperature rise
    real vc0, vce_ce;         // tap DC voltage, CE device's collector-emitter voltage
    real vf_q, rf;            // manifold at the operating point; its feed's resistance
    real vm;                  // the feed's source voltage (anchored)
    real rb, cn;              // ballast and base node capacitance, a finger
    real phi;                 // base voltage per kelvin at equal current
    real rth, cth;            // thermal resistance and capacitance, a finger
    real vb_off;              // family offset that makes the model's Iq exact (anchored)
    real pdc_idle;            // DC power of both rails at the operating point
    real vdd;

    // ---- the DC family ----
    localparam int NMAX = 4096;
    int   nvb, nvc;
    real  vb_lo, dvb, vc_lo, dvc;
    real  ic_tab[NMAX];
    real  ib_tab[NMAX];
    real  lic_tab[NMAX];      // ln of the currents where they are positive
    real  lib_tab[NMAX];

    // ---- state ----
    real pin_w;               // available input power, W
    real vb, dtemp;           // slow states
    real i1_re, i1_im;        // fundamental of the core's collector current
    real i0, ibase;           // mean collector and base current
    real pout_w, phase_deg, pdc_w;
    real i1ss_re, i1ss_im;    // small-signal I1 per volt of v1, for the phase

    // Read the parameters and the family
    task automatic load(input string pfile, input string ffile);
        int fd, n, k;
        string key;
        real v, a, b, c, d;
        fd = $fopen(pfile, "r");
        if (fd == 0) $fatal(1, "pa_env: cannot open %s", pfile);
        forever begin
            n = $fscanf(fd, "%s %f", key, v);
            if (n != 2) break;
            // Icarus compares strings in if, not in case
            if (key == "n_f") n_f = v;
            else if (key == "k_in") k_in = v;
            else if (key == "zc_re") zc_re = v;
            else if (key == "zc_im") zc_im = v;
            else if (key == "zt_mag") zt_mag = v;
            else if (key == "s21_db") s21_db = v;
            else if (key == "s21_deg") s21_deg = v;
            else if (key == "ampm") ampm = v;
            else if (key == "iq") iq = v;
            else if (key == "vb_q") vb_q = v;
            else if (key == "dt_q") dt_q = v;
            else if (key == "vc0") vc0 = v;
            else if (key == "vce_ce") vce_ce = v;
            else if (key == "vf_q") vf_q = v;
            else if (key == "rf") rf = v;
            else if (key == "cn") cn = v;
            else if (key == "phi") phi = v;
            else if (key == "rth") rth = v;
            else if (key == "cth") cth = v;
            else if (key == "pdc_idle") pdc_idle = v;
            else if (key == "vdd") vdd = v;
            else if (key == "nvb") nvb = int'(v);
            else if (key == "nvc") nvc = int'(v);
            else $fatal(1, "pa_env: unknown parameter %s", key);
        end
        $fclose(fd);
        if (nvb < 2 || nvc < 2 || nvb * nvc > NMAX) $fatal(1, "pa_env: family grid %0d x %0d", nvb, nvc);
        fd = $fopen(ffile, "r");
        if (fd == 0) $fatal(1, "pa_env: cannot open %s", ffile);
        for (k = 0; k < nvb * nvc; k++) begin
            n = $fscanf(fd, "%f %f %f %f", a, b, c, d);
            if (n != 4) $fatal(1, "pa_env: %s ends at point %0d", ffile, k);
            if (k == 0) begin vb_lo = a; vc_lo = b; end
            if (k == 1) dvb = a - vb_lo;
            if (k == nvb) dvc = b - vc_lo;
            ic_tab[k] = c;
            ib_tab[k] = d;
            lic_tab[k] = (c > 0.0) ? $ln(c) : 0.0;
            lib_tab[k] = (d > 0.0) ? $ln(d) : 0.0;
        end
        $fclose(fd);
    endtask

    // Interpolate the family on its grid, clamped to it: in ln(i) where the
    // four corners carry positive current (the exponential region, where a
    // straight line between 10 mV points reads up to 2 % high), else linearly
    task automatic family(input real vbe, input real vc, output real ic, output real ib);
        real x, y, fx, fy, w00, w01, w10, w11;
        int  i, j, k;
        x = (vbe - vb_lo) / dvb;
        y = (vc - vc_lo) / dvc;
        if (x < 0.0) x = 0.0;
        if (x > nvb - 1.001) x = nvb - 1.001;
        if (y < 0.0) y = 0.0;
        if (y > nvc - 1.001) y = nvc - 1.001;
        i = int'($floor(x)); fx = x - i;
        j = int'($floor(y)); fy = y - j;
        k = j * nvb + i;
        w00 = (1-fx)*(1-fy); w01 = fx*(1-fy); w10 = (1-fx)*fy; w11 = fx*fy;
        if (ic_tab[k] > 0.0 && ic_tab[k+1] > 0.0 && ic_tab[k+nvb] > 0.0 && ic_tab[k+nvb+1] > 0.0)
            ic = $exp(w00*lic_tab[k] + w01*lic_tab[k+1] + w10*lic_tab[k+nvb] + w11*lic_tab[k+nvb+1]);
        else
            ic = w00*ic_tab[k] + w01*ic_tab[k+1] + w10*ic_tab[k+nvb] + w11*ic_tab[k+nvb+1];
        if (ib_tab[k] > 0.0 && ib_tab[k+1] > 0.0 && ib_tab[k+nvb] > 0.0 && ib_tab[k+nvb+1] > 0.0)
            ib = $exp(w00*lib_tab[k] + w01*lib_tab[k+1] + w10*lib_tab[k+nvb] + w11*lib_tab[k+nvb+1]);
        else
            ib = w00*ib_tab[k] + w01*ib_tab[k+1] + w10*ib_tab[k+nvb] + w11*ib_tab[k+nvb+1];
    endtask

    // Anchor the model on the transistors' operating point: the offset
    // that makes the family carry Iq at the op's base and temperature, then
    // Rb and the feed's source from the family's own base current there
    task automatic anchor();
        real lo, hi, mid, ic, ib;
        int  it;
        lo = -0.2; hi = 0.2;
        for (it = 0; it < 60; it++) begin
            mid = 0.5 * (lo + hi);
            family(vb_q + mid + phi * dt_q, vc0, ic, ib);
            if (ic > iq) hi = mid; else lo = mid;
        end
        vb_off = 0.5 * (lo + hi);
        family(vb_q + vb_off + phi * dt_q, vc0, ic, ib);
        ib_q = ib;
        rb = n_f * (vf_q - vb_q) / ib_q;
        vm = vf_q + rf * ib_q;
        $display("pa_env anchor: vb_off_mv = %.4f, rb_kohm = %.3f, ib_ua = %.4f", vb_off * 1e3, rb * 1e-3, ib_q * 1e6);
    endtask

    // Sum the harmonics over one carrier cycle at the present states
    task automatic harmonics(input real v1, input int iters);
        real th, ic, ib, vbe, vc, a_re, a_im, s0, sb, n_re, n_im;
        int  m, it;
        for (it = 0; it < iters; it++) begin
            n_re = 0.0; n_im = 0.0; s0 = 0.0; sb = 0.0;
            for (m = 0; m < M; m++) begin
                th  = 2.0 * 3.14159265358979 * m / M;
                vbe = vb + vb_off + phi * dtemp + v1 * $cos(th);
                // tap voltage: vc0 - Re(Zc I1 e^{j th})
                a_re = zc_re * i1_re - zc_im * i1_im;
                a_im = zc_re * i1_im + zc_im * i1_re;
                vc  = vc0 - (a_re * $cos(th) - a_im * $sin(th));
                family(vbe, vc, ic, ib);
                n_re += ic * $cos(th);
                n_im -= ic * $sin(th);
                s0   += ic;
                sb   += ib;
            end
            // relax the load line's fixed point
            i1_re = 0.5 * i1_re + 0.5 * (2.0 / M) * n_re;
            i1_im = 0.5 * i1_im + 0.5 * (2.0 / M) * n_im;
            i0    = s0 / M;
            ibase = sb / M;
        end
    endtask

    // Start from the operating point, drive off
    task automatic reset_state();
        vb = vb_q; dtemp = dt_q; i1_re = 0.0; i1_im = 0.0;
        harmonics(0.0, 2);
    endtask

    // Take the phase reference: I1 at a drive of 0.1 mV
    task automatic small_signal_ref();
        vb = vb_q; dtemp = dt_q; i1_re = 0.0; i1_im = 0.0;
        harmonics(1e-4, 40);
        i1ss_re = i1_re; i1ss_im = i1_im;
        reset_state();
    endtask

    // Advance the states by dt seconds at the present drive
    task automatic step(input real dt, input int iters);
        real v1, vf, ref_deg;
        v1 = k_in * $sqrt(pin_w);
        harmonics(v1, iters);
        // bias state behind the ballast, and the heat of one CE finger
        vf = vm - rf * ibase;
        vb    += dt * ((vf - vb) / rb - ibase / n_f) / cn;
        dtemp += dt * ((i0 * vce_ce + ibase * (vb + vb_off)) / n_f - dtemp / rth) / cth;
        // outputs
        pout_w = (zt_mag * zt_mag) * (i1_re * i1_re + i1_im * i1_im) / 100.0;
        ref_deg = $atan2(i1ss_im, i1ss_re) * 180.0 / 3.14159265358979;
        phase_deg = s21_deg + $atan2(i1_im, i1_re) * 180.0 / 3.14159265358979 - ref_deg
                    + ampm * (i0 - iq);
        pdc_w = pdc_idle + vdd * (i0 - iq) + vdd * (ibase - ib_q);
    endtask

endmodule
