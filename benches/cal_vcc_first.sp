eband_pa cal, VCC first: the logic rail comes up after VCC
* As bench cal, but VDDL is absent while VCC ramps 0 -> {vdd} in 200 ns, and
* rises 0 -> {vlogic} from 300 to 350 ns. POR_N, the supervisor's power-good
* (VCC >= 1.9 V and VDDL up), rises at 360 ns. The level shifters must hold
* their state while VDDL is absent, and the search must start only then
* (design review R6). Figures as bench cal; cal_cycles counts from POR_N.
.param tramp=200n nrise=1 toff=0
.param tstop={360n + 1.4u}
.param tpor=360n
vvcc vcc 0 pwl(0 0 {tramp} {vdd})
vvccpa vccpa 0 pwl(0 0 {tramp} {vdd})
vvddl vddl 0 pwl(0 0 300n 0 350n {vlogic})
vpor por_n 0 pwl(0 0 360n 0 360.1n {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
