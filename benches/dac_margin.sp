eband_pa dac_margin: the bias DAC's compliance margin at code 31 (design review R2)
* The whole amplifier with the code held at 31 (all bits high; pa_cal_held),
* supplies ramped in 200 ns and held, RF idle: after 500 ns, v(qc) is the
* voltage the bias loop puts on the DAC's output (Qref's collector).
* A second bias_dac (xprobe) at code 31, its reference sunk by 25.0 uA like
* the comparator's ibias copy, has its output swept 0.3 V -> vdd from 500 ns
* to 10.5 us (slow enough that its output capacitance draws under 0.05 %;
* a DC sweep of the whole amplifier found no operating point);
* compliance_v is the highest output voltage at which its current stays
* within 0.5 % of its value at 0.5 V.
* Prints qc_v, compliance_v and margin_v = compliance_v - qc_v, and
* mirror_headroom_v = vdd - v(vb): the source-drain voltage of the mirror's
* output device MP3 at its largest current (code 31, run mode).
.param held_b4=1 held_b3=1 held_b2=1 held_b1=1 held_b0=1 held_done=1
.include $ROOT/spice/pa_cal_held.spice
.include $ROOT/spice/eband_pa.spice
vvcc vcc 0 pwl(0 0 200n {vdd})
vvccpa vccpa 0 pwl(0 0 200n {vdd})
vvddl vddl 0 {vlogic}
vref_sup vcc vrs 0
.include $ROOT/benches/iref_src.spice
vclk clk 0 0
vpor por_n 0 {vlogic}
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc vccpa vddl 0 iref clk por_n done cal_err eband_pa
* the probe DAC, on a supply of its own held at vdd from t = 0 (its
* reference sink would otherwise pull ibias2 without bound at VCC = 0)
vbit bit 0 {vlogic}
iib2 ibias2 0 25.0u
vvcc2 vcc2 0 {vdd}
xprobe vcc2 vddl ibias2 bit bit bit bit bit out2 0 bias_dac
vsweep out2 0 pwl(0 0.3 500n 0.3 10.5u {vdd})
.csparam vddv={vdd}
.control
save v(xdut.qc) v(xdut.xbm.vb) i(vsweep) v(out2)
tran 2n 10.5u
meas tran qc_v find v(xdut.qc) at=500n
meas tran vb_v find v(xdut.xbm.vb) at=500n
let mirror_headroom_v = vddv - vb_v
let idac = abs(i(vsweep))
meas tran t05 when v(out2)=0.5
meas tran i05 find idac at=$&t05
let ilow = i05*0.995
meas tran tc when idac=$&ilow cross=last
meas tran compliance_v find v(out2) at=$&tc
let margin_v = compliance_v - qc_v
print qc_v compliance_v margin_v mirror_headroom_v
.endc
.end
