eband_pa startup: a slow supply ramp, logic acting
* As bench cal, but VCC and VCCPA ramp 0 -> {vdd} in 10 us, so that every
* self-biased block starts slowly; POR_N rises when VCC reaches 1.9 V. The
* search then starts late, which once aborted the co-simulation (failure
* notes). Figures as bench cal (cal_measure.spice); the row startup_slow_ramp
* judges iq_err_pct.
.param tramp=10u nrise=1 toff=0
.param t1v9={vdd > 1.9 ? tramp*1.9/vdd : tramp}
.param tstop={tramp + 1.4u}
.param tpor={t1v9}
vvcc vcc 0 pwl(0 0 {tramp} {vdd})
vvccpa vccpa 0 pwl(0 0 {tramp} {vdd})
vvddl vddl 0 {vlogic}
vpor por_n 0 pwl(0 0 {t1v9} 0 {t1v9+100p} {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
