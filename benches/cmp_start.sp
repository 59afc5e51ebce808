cmp_start: comparator leaf alone - cold start, settling of the reference vref, the iref pin
* The sign-off tool supplies models, temperature and the cell netlist (cmp).
* Ports: vcc vddl iref crep ibias out vss.
* The amplifier's cold start as the comparator sees it (bench cal): VCC ramps
* 0 -> vdd in 200 ns; VDDL is there from t = 0; IREF comes from a reference on VCC
* (an hv PMOS mirror, outside the IP, its diode fed by an ideal 25.0 uA sink), so it
* rises with VCC and its output ends its compliance below VCC; the replica's 4.80 mA
* is drawn out of crep as the amplifier biases up (170-200 ns); ibias is held at
* vdd - 0.9 V (the bias DAC's input). POR_N rises when VCC reaches 1.9 V (t1v9); the
* calibration logic's decisions rely on vref from then on.
* Prints:
*   vref_settle_ns    time after t1v9 at which |v(vref) - v(vref)final| falls below
*                     0.1 mV (0.05 % of the 200 mV Rref drop) and stays there
*   vref_err_mv_80ns  |v(vref) - v(vref)final| at t1v9 + 80 ns
*   irref_err_pct_80ns  the Rref current's error at t1v9 + 80 ns, in % of its final value
*   vref_final_v      v(vref)final, the mean over the last 200 ns (2.8-3.0 us)
*   iref_pin_v        the iref pin's final voltage
*   iref_headroom_v   VCC less the pin: what is left to the reference's output
*   iref_ua           the current that the reference delivers into the pin

.param t1v9={vdd > 1.9 ? 200n*1.9/vdd : 200n}
Vcc   vcc 0 pwl(0 0 200n {vdd})
Vddl  vddl 0 {vlogic}
* IREF: hv PMOS mirror on VCC, diode and copy, the copy metered into the pin
Isnk  prd 0 25.0u
XMRD  prd prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
XMRO  pro prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
Vmi   pro iref 0
Vib   ibias 0 {vdd-0.9}
* replica current: the amplifier biases up at 170-200 ns
Irep  crep 0 pwl(0 0 170n 0 200n 4.80m)
xcmp  vcc vddl iref crep ibias out 0 cmp
* logic input of pa_cal's synchroniser plus its route
Cl    out 0 10f

* 0.1 mV in 1.8 V needs a tolerance well below 1e-4 of the node voltage
.option method=gear reltol=1e-6 vntol=1e-8 abstol=1e-13
.save v(vcc) v(xcmp.vref) v(crep) v(out) v(iref) i(Vmi)
.csparam t1v9v={t1v9}

.control
set num_threads=1
tran 0.2n 3u
meas tran vfin avg v(xcmp.vref) from=2.8u to=3u
meas tran vccf avg v(vcc) from=2.8u to=3u
meas tran vpin avg v(iref) from=2.8u to=3u
meas tran ipin avg i(Vmi) from=2.8u to=3u
let err = abs(v(xcmp.vref) - vfin)
meas tran tset when err=1e-4 cross=last
let t80 = t1v9v + 80n
meas tran e80 find err at=t80
let vref_settle_ns = 1e9*(tset - t1v9v)
let vref_err_mv_80ns = 1e3*e80
let irref_err_pct_80ns = 100*e80/(vccf - vfin)
let vref_final_v = vfin
let iref_pin_v = vpin
let iref_headroom_v = vccf - vpin
let iref_ua = 1e6*ipin
echo
print vref_settle_ns
print vref_err_mv_80ns
print irref_err_pct_80ns
print vref_final_v
print iref_pin_v
print iref_headroom_v
print iref_ua
.endc
.end
