cmp_dc: comparator leaf alone - trip point, ibias copy, supply currents, delay at 1.4 mV and 10 mV
* The sign-off tool supplies models, temperature and the cell netlist (cmp).
* Ports: vcc vddl iref crep ibias out vss.
* Run 1 (mode 0): VCC ramps 0 -> vdd in 200 ns, then Irep rises 2.30 -> 2.55 mA and falls
*   back over 2.5 us each way; the trip is the mean of the up and down crossings, which
*   cancels the comparator's lag on the ramp.
* Run 2 (mode 1): Irep sits at the measured trip plus a step pattern given as input
*   overdrive in volts (divided by the measured Rs); then VDDL is switched off.

* threshold: 2.400 mA plus half an LSB (0.7 %)

Vcc   vcc 0 pwl(0 0 200n {vdd})
Bddl  vddl 0 V = {vlogic} * (1 - v(mode)*v(offw))
Vhi   hi 0 {vdd}
Iref  hi iref 25u
Vib   ibias 0 {vdd-0.9}
Birep crep 0 I = (1-v(mode))*v(ramp) + v(mode)*(v(ith) + v(pat)/v(rsn))
xcmp  vcc vddl iref crep ibias out 0 cmp
* logic input of pa_cal's synchroniser plus its route
Cl    out 0 10f

* control sources (no effect on the circuit)
Vmode mode 0 0
Vith  ith 0 2.4168m
Vrsn  rsn 0 83.33
Vramp ramp 0 pwl(0 0 250n 0 400n 2.30m 1u 2.30m 3.5u 2.55m 6u 2.30m)
* overdrive pattern (V at the input, + means Irep above the trip): step at 1.3, 1.9, 2.5, 3.1 us
Vpat  pat 0 pwl(0 -25m 1.3u -25m 1.301u 1.4m 1.6u 1.4m 1.601u 25m 1.9u 25m 1.901u -1.4m
+ 2.2u -1.4m 2.201u -25m 2.5u -25m 2.501u 10m 2.8u 10m 2.801u 25m 3.1u 25m 3.101u -10m)
Voffw offw 0 pwl(0 0 3.45u 0 3.5u 1)
* OUT as a fraction of VDDL, and 1 while OUT is between 30 % and 70 % of VDDL (not a valid level)
Boutn outn 0 V = v(out)/{vlogic}
Bmid  mid 0 V = (v(outn) > 0.3 && v(outn) < 0.7) ? 1 : 0

.option method=gear reltol=1e-4
.save v(vcc) v(crep) v(out) v(outn) v(mid) v(ramp) i(Vcc) i(Vib) i(Bddl) @n.xcmp.xmr.nsg13_hv_nmos[ids]

.control
set num_threads=1
* ---- run 1: power-up and trip ramp
tran 1n 6u
meas tran tup   when v(outn)=0.5 rise=1 td=1u
meas tran tdn   when v(outn)=0.5 fall=1 td=3.5u
meas tran iup   find v(ramp) at=tup
meas tran idn   find v(ramp) at=tdn
meas tran vcup  find v(crep) at=tup
meas tran vcdn  find v(crep) at=tdn
meas tran vccv  find v(vcc) at=900n
let itrip = (iup + idn)/2
let ithr = 2.4e-3*1.007
let rsm = ((vccv - vcup) + (vccv - vcdn))/(iup + idn)
let trip_err_pct = 100*(itrip/ithr - 1)
meas tran ib    avg i(Vib) from=800n to=1u
let ibias_ua = -1e6*ib
* VCC current less Rs (= Irep), Rref (= MR drain current) and the ibias pin (its own source)
meas tran icl   avg i(Vcc) from=800n to=1u
meas tran irrl  avg @n.xcmp.xmr.nsg13_hv_nmos[ids] from=800n to=1u
meas tran ich   avg i(Vcc) from=3.4u to=3.5u
meas tran irrh  avg @n.xcmp.xmr.nsg13_hv_nmos[ids] from=3.4u to=3.5u
meas tran irpl  avg v(ramp) from=800n to=1u
meas tran irph  avg v(ramp) from=3.4u to=3.5u
let icc_lo_ua = 1e6*(-icl - irpl - irrl)
let icc_hi_ua = 1e6*(-ich - irph - irrh)
let icc_ua = icc_lo_ua
if icc_hi_ua > icc_ua
  let icc_ua = icc_hi_ua
end
meas tran iddlo avg i(Bddl) from=800n to=1u
meas tran iddhi avg i(Bddl) from=3.4u to=3.5u
let iddl_ua = 1e6*abs(iddlo)
if 1e6*abs(iddhi) > iddl_ua
  let iddl_ua = 1e6*abs(iddhi)
end
* OUT during the VCC ramp: time spent between valid levels, and its level at 100 ns (VCC = vdd/2)
meas tran tmid  integ v(mid) from=0 to=1u
meas tran out100 find v(out) at=100n
let out_vccramp_mid_ns = 1e9*tmid
let out_vcc_half_v = out100
let rs_ohm = rsm
let itrip_ma = 1e3*itrip
echo
print trip_err_pct
print itrip_ma
print rs_ohm
print ibias_ua
print icc_ua
print icc_lo_ua
print icc_hi_ua
print iddl_ua
print out_vccramp_mid_ns
print out_vcc_half_v
* ---- run 2: steps around the measured trip
alter vith = itrip
alter vrsn = rsm
alter vmode = 1
tran 0.1n 3.8u
meas tran dr14 trig at=1.301u targ v(outn) val=0.7 rise=1 td=1.301u
meas tran df14 trig at=1.901u targ v(outn) val=0.3 fall=1 td=1.901u
meas tran dr10 trig at=2.501u targ v(outn) val=0.7 rise=1 td=2.501u
meas tran df10 trig at=3.101u targ v(outn) val=0.3 fall=1 td=3.101u
meas tran offmax max v(out) from=3.6u to=3.8u
let delay_rise_ns = 1e9*dr14
let delay_fall_ns = 1e9*df14
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
let delay10_rise_ns = 1e9*dr10
let delay10_fall_ns = 1e9*df10
let delay10_ns = delay10_rise_ns
if delay10_fall_ns > delay10_ns
  let delay10_ns = delay10_fall_ns
end
let out_vddl_off_v = offmax
print delay_ns
print delay_rise_ns
print delay_fall_ns
print delay10_ns
print delay10_rise_ns
print delay10_fall_ns
print out_vddl_off_v
.endc
.end
