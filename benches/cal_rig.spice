* cal_rig: what the cold-start benches (cal and its variants) share: the
* amplifier with the RF logic through d_cosim, RF idle (both ports in 50 ohm),
* IREF = 25.0 uA sourced into iref, CLK 50 MHz from t = 0, and the transient
* to tstop. Each bench adds its supplies vvcc and vvddl, its POR_N source
* vpor, and the parameters tstop and tpor (POR_N's last rise), then includes
* cal_measure.spice for the figures.
.include $ROOT/spice/pa_cal_cosim.spice
.include $ROOT/spice/eband_pa.spice
iiref 0 iref 25.0u
* CLK: the bench's 50 MHz generator, a sine from 0 to vlogic (rising through
* mid-rail at 5 ns + k*20 ns), squared by pa_cal's input bridge. A pulse
* source's corners each restart the time step and made the cold start 12
* times slower (failure notes).
vclk clk 0 sin({vlogic/2} {vlogic/2} 50meg 0 0 -90)
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc vddl 0 iref clk por_n done cal_err eband_pa
* A cold start: every node starts at 0 V (uic), as the supplies do. The
* operating point at zero supply is then not solved; with mismatch it failed
* once in 50 runs (tt, seed 3: 'timestep too small'; failure notes).
.tran 0.5n {tstop} uic
