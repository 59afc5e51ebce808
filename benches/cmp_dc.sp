cmp_dc: comparator leaf alone - trip point, ibias copy, supply currents, input pair, delay at 1.4 mV and 10 mV
* The sign-off tool supplies models, temperature and the cell netlist (cmp).
* Ports: vcc vddl iref crep ibias out vss.
* IREF comes from a reference on VCC: an hv PMOS mirror (outside the IP), its diode fed
* by an ideal 25.0 uA sink, its output metered into the pin.
* Run 1 (mode 0): VCC ramps 0 -> vdd in 200 ns, then Irep rises 4.60 -> 5.10 mA and falls
*   back over 2.5 us each way; the trip is the mean of the up and down crossings, which
*   cancels the comparator's lag on the ramp.
* Run 2 (mode 1): Irep sits at the measured trip plus a step pattern given as input
*   overdrive in volts (divided by the measured Rs); then VDDL is switched off.
* Prints, besides the trip, currents and delays:
*   trip_err_pct   the trip against 2 Rref/Rs = 193.33 times the IREF delivered
*                  (4.80 mA plus half an LSB, 0.694 %, at 25.0 uA)
*   iref_pin_v, iref_headroom_v  the pin's voltage and VCC less it, at the trip
*   pair_sat_mv    the least Vds - Vdsat of M1A and M1B over the trip ramp

Vcc   vcc 0 pwl(0 0 200n {vdd})
Bddl  vddl 0 V = {vlogic} * (1 - v(mode)*v(offw))
* IREF: hv PMOS mirror on VCC, diode and copy, the copy metered into the pin
Isnk  prd 0 25.0u
XMRD  prd prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
XMRO  pro prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
Vmi   pro iref 0
Vib   ibias 0 {vdd-0.9}
Birep crep 0 I = (1-v(mode))*v(ramp) + v(mode)*(v(ith) + v(pat)/v(rsn))
xcmp  vcc vddl iref crep ibias out 0 cmp
* logic input of pa_cal's synchroniser plus its route
Cl    out 0 10f

* control sources (no effect on the circuit)
Vmode mode 0 0
Vith  ith 0 4.8336m
Vrsn  rsn 0 41.667
Vramp ramp 0 pwl(0 0 250n 0 400n 4.60m 1u 4.60m 3.5u 5.10m 6u 4.60m)
* overdrive pattern (V at the input, + means Irep above the trip): step at 1.3, 1.9, 2.5, 3.1 us
Vpat  pat 0 pwl(0 -25m 1.3u -25m 1.301u 1.4m 1.6u 1.4m 1.601u 25m 1.9u 25m 1.901u -1.4m
+ 2.2u -1.4m 2.201u -25m 2.5u -25m 2.501u 10m 2.8u 10m 2.801u 25m 3.1u 25m 3.101u -10m)
Voffw offw 0 pwl(0 0 3.45u 0 3.5u 1)
* OUT as a fraction of VDDL, and 1 while OUT is between 30 % and 70 % of VDDL (not a valid level)
Boutn outn 0 V = v(out)/{vlogic}
Bmid  mid 0 V = (v(outn) > 0.3 && v(outn) < 0.7) ? 1 : 0

.option method=gear reltol=1e-4
.save v(vcc) v(crep) v(out) v(outn) v(mid) v(ramp) v(iref) i(Vcc) i(Vib) i(Bddl) i(Vmi)
+ @n.xcmp.xmr.nsg13_hv_nmos[ids]
+ @n.xcmp.xm1a.nsg13_hv_nmos[vds] @n.xcmp.xm1a.nsg13_hv_nmos[vdss]
+ @n.xcmp.xm1b.nsg13_hv_nmos[vds] @n.xcmp.xm1b.nsg13_hv_nmos[vdss]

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
meas tran irup  find i(Vmi) at=tup
meas tran irdn  find i(Vmi) at=tdn
meas tran vpup  find v(iref) at=tup
meas tran vpdn  find v(iref) at=tdn
meas tran vccv  find v(vcc) at=900n
let itrip = (iup + idn)/2
let irefm = (irup + irdn)/2
let rsm = ((vccv - vcup) + (vccv - vcdn))/(iup + idn)
* the design's threshold: 2 Rref/Rs = 2*24*(4 + 1/36) = 193.33 times IREF
let trip_err_pct = 100*(itrip/(193.3333*irefm) - 1)
let iref_pin_v = (vpup + vpdn)/2
let iref_headroom_v = vccv - iref_pin_v
* input pair: least Vds - Vdsat over the ramp, either device
let sata = @n.xcmp.xm1a.nsg13_hv_nmos[vds] - @n.xcmp.xm1a.nsg13_hv_nmos[vdss]
let satb = @n.xcmp.xm1b.nsg13_hv_nmos[vds] - @n.xcmp.xm1b.nsg13_hv_nmos[vdss]
meas tran sata_min min sata from=1u to=6u
meas tran satb_min min satb from=1u to=6u
let pair_sat_mv = 1e3*sata_min
if satb_min < sata_min
  let pair_sat_mv = 1e3*satb_min
end
meas tran ib    avg i(Vib) from=800n to=1u
let ibias_ua = -1e6*ib
* VCC current less Rs (= Irep), Rref (= MR drain current) and the ibias pin (its own
* source); the reference's current comes from VCC through Vmi and is taken off too
meas tran icl   avg i(Vcc) from=800n to=1u
meas tran irrl  avg @n.xcmp.xmr.nsg13_hv_nmos[ids] from=800n to=1u
meas tran ich   avg i(Vcc) from=3.4u to=3.5u
meas tran irrh  avg @n.xcmp.xmr.nsg13_hv_nmos[ids] from=3.4u to=3.5u
meas tran irpl  avg v(ramp) from=800n to=1u
meas tran irph  avg v(ramp) from=3.4u to=3.5u
meas tran imil  avg i(Vmi) from=800n to=1u
meas tran imih  avg i(Vmi) from=3.4u to=3.5u
let icc_lo_ua = 1e6*(-icl - irpl - irrl - 2*imil)
let icc_hi_ua = 1e6*(-ich - irph - irrh - 2*imih)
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
let iref_ua = 1e6*irefm
echo
print trip_err_pct
print itrip_ma
print rs_ohm
print iref_ua
print iref_pin_v
print iref_headroom_v
print pair_sat_mv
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
