lvl_shift transient: VCC first with VDDL absent, then VDDL, then the input toggles
* Sequence (design review R6: the shifter is defined while VDDL is absent):
*   0-200 ns     VCC ramps 0 -> vdd, VDDL = 0, in = 0
*   200-400 ns   VCC up, VDDL absent: out must sit low, outb high
*   400-500 ns   VDDL ramps 0 -> vlogic (in = 0)
*   700 ns       in rises; 900 ns in falls (100 ps edges)
* Load on out and outb: 100 fF each, the gate of the MSB steering switch in
* bias_dac (37 fF from a gate-charge run) plus wire, with 2x margin.
* Figures:
*   out_novddl     v(out) at 350 ns (VCC up, VDDL absent)
*   out_ramp_max   highest v(out) while VDDL is absent (0-400 ns)
*   outb_novddl    v(outb) at 350 ns
*   delay_ns       in to out at mid-rails, the larger of the two edges
*   ileak_na       static current (VCC plus VDDL) in each input state, the larger
*   inovddl_na     static VCC current while VDDL is absent

Vcc vcc 0 pwl(0 0 200n {vdd})
Vddl vddl 0 pwl(0 0 400n 0 500n {vlogic})
Vin in 0 pwl(0 0 700n 0 700.1n {vlogic} 900n {vlogic} 900.1n 0)
X1 vddl vcc in out outb 0 lvl_shift
Cout out 0 100f
Coutb outb 0 100f

.options method=gear reltol=1e-4
.tran 0.01n 1100n

.meas tran out_novddl find v(out) at=350n
.meas tran outb_novddl find v(outb) at=350n
.meas tran out_ramp_max max v(out) from=0 to=400n
.meas tran t_rise trig v(in) val='vlogic/2' rise=1 td=600n targ v(out) val='vdd/2' rise=1 td=600n
.meas tran t_fall trig v(in) val='vlogic/2' fall=1 td=600n targ v(out) val='vdd/2' fall=1 td=600n
.meas tran tb_fall trig v(in) val='vlogic/2' rise=1 td=600n targ v(outb) val='vdd/2' fall=1 td=600n
.meas tran tb_rise trig v(in) val='vlogic/2' fall=1 td=600n targ v(outb) val='vdd/2' rise=1 td=600n
.meas tran delay_ns param='max(t_rise,t_fall)*1e9'
.meas tran delayb_ns param='max(tb_rise,tb_fall)*1e9'
.meas tran icc_lo avg i(Vcc) from=600n to=690n
.meas tran idl_lo avg i(Vddl) from=600n to=690n
.meas tran icc_hi avg i(Vcc) from=800n to=890n
.meas tran idl_hi avg i(Vddl) from=800n to=890n
.meas tran icc_nv avg i(Vcc) from=300n to=390n
.meas tran ileak_na param='max(abs(icc_lo+idl_lo),abs(icc_hi+idl_hi))*1e9'
.meas tran inovddl_na param='abs(icc_nv)*1e9'
.end
