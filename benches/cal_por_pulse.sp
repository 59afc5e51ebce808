eband_pa cal, POR_N pulse mid-search: the search reruns
* As bench cal, but POR_N falls for 40 ns in mid-search, 300 ns after its
* first rise (bit 3's decision is pending then), and rises again. The logic
* returns to the reset code at once and searches again from the new rise
* (design review R6). Figures as bench cal; cal_cycles counts from POR_N's
* second rise.
.param tramp=200n nrise=1 toff=0
.param t1v9={vdd > 1.9 ? tramp*1.9/vdd : tramp}
.param tstop={t1v9 + 340n + 1.4u}
.param tpor={t1v9 + 340n}
vvcc vcc 0 pwl(0 0 {tramp} {vdd})
vvccpa vccpa 0 pwl(0 0 {tramp} {vdd})
vvddl vddl 0 {vlogic}
vpor por_n 0 pwl(0 0 {t1v9} 0 {t1v9+100p} {vlogic} {t1v9+300n} {vlogic} {t1v9+300.1n} 0 {t1v9+340n} 0 {t1v9+340.1n} {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
