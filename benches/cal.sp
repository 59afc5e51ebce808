eband_pa cal: cold start, RF idle, calibration logic acting
* The whole amplifier from a cold start at the corner's supply and logic
* rail. VCC and VCCPA ramp 0 -> {vdd} in 200 ns; VDDL = {vlogic} from the
* start; CLK 50 MHz from the start; POR_N rises at t1v9, when VCC reaches
* 1.9 V (the ramp's end where vdd is 1.9 V). The run lasts 1.0 us after
* t1v9: DONE rises by 0.52 us, and at fast_cold every figure reads the same
* to 1e-6 as at 1.4 us, for 17 s of CPU in place of 22 s (2026-12-22).
* Figures: cal_measure.spice.
.param tramp=200n nrise=1 toff=0
.param t1v9={vdd > 1.9 ? tramp*1.9/vdd : tramp}
.param tstop={t1v9 + 1.0u}
.param tpor={t1v9}
vvcc vcc 0 pwl(0 0 {tramp} {vdd})
vvccpa vccpa 0 pwl(0 0 {tramp} {vdd})
vvddl vddl 0 {vlogic}
vpor por_n 0 pwl(0 0 {t1v9} 0 {t1v9+100p} {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
