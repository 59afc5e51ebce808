eband_pa cal, VCC first: the logic rail comes up after VCC (design review R6)
* As bench cal, but VDDL is absent while VCC ramps 0 -> {vdd} in 200 ns, and
* rises 0 -> {vlogic} from 300 to 350 ns. POR_N, the supervisor's power-good
* (VCC >= 1.9 V and VDDL up), rises at 360 ns. The level shifters must hold
* their state while VDDL is absent, and the search must start only then.
* Figures as bench cal; cal_cycles counts from POR_N's rise.
.param tstop={360n + 2.2u}
.param tpor=360n
vvcc vcc 0 pwl(0 0 200n {vdd})
vvddl vddl 0 pwl(0 0 300n 0 350n {vlogic})
vpor por_n 0 pwl(0 0 360n 0 360.1n {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
