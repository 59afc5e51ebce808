eband_pa brownout: VCC dips to 1.5 V for 1 us and returns
* The amplifier calibrates from a cold start (VCC 0 -> {vdd} in 200 ns, as
* bench cal), runs, and at tb VCC and VCCPA fall to 1.5 V in 50 ns, stay
* there 1 us and return in 50 ns. POR_N, the supervisor's power-good, is
* low while VCC < 1.9 V. The cell must be off while POR_N is low, and the
* search that follows must bias it again.
* Figures as bench cal (cal_measure.spice), for the second search: nrise = 2,
* cal_cycles from POR_N's second rise, iq_off_peak_ma from 50 ns after
* POR_N's fall until DONE rises again.
.param tramp=200n nrise=2
.param tb=1.2u
.param tfall={tb + 50n*(vdd - 1.9)/(vdd - 1.5)}
.param trise={tb + 1.05u + 50n*(1.9 - 1.5)/(vdd - 1.5)}
.param toff={tfall + 50n}
.param t1v9={vdd > 1.9 ? tramp*1.9/vdd : tramp}
.param tstop={trise + 1.4u}
.param tpor={trise}
vvcc vcc 0 pwl(0 0 {tramp} {vdd} {tb} {vdd} {tb+50n} 1.5 {tb+1.05u} 1.5 {tb+1.1u} {vdd})
vvccpa vccpa 0 pwl(0 0 {tramp} {vdd} {tb} {vdd} {tb+50n} 1.5 {tb+1.05u} 1.5 {tb+1.1u} {vdd})
vvddl vddl 0 {vlogic}
vpor por_n 0 pwl(0 0 {t1v9} 0 {t1v9+100p} {vlogic} {tfall} {vlogic} {tfall+100p} 0 {trise} 0 {trise+100p} {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
