cmp_start: comparator leaf alone - cold start, settling of the reference vref
* The sign-off tool supplies models, temperature and the cell netlist (cmp).
* Ports: vcc vddl iref crep ibias out vss.
* The amplifier's cold start as the comparator sees it (bench cal): VCC ramps
* 0 -> vdd in 200 ns; VDDL and IREF (25.0 uA into iref) are there from t = 0; the
* replica's 2.40 mA is drawn out of crep as the amplifier biases up (170-200 ns);
* ibias is held at vdd - 0.9 V (the bias DAC's input). POR_N rises when VCC reaches
* 1.9 V (t1v9); the calibration logic's decisions rely on vref from then on.
* Prints:
*   vref_settle_ns    time after t1v9 at which |v(vref) - v(vref)final| falls below
*                     0.1 mV (0.05 % of the 200 mV Rref drop) and stays there
*   vref_err_mv_80ns  |v(vref) - v(vref)final| at t1v9 + 80 ns
*   irref_err_pct_80ns  the Rref current's error at t1v9 + 80 ns, in % of its final value
*   vref_final_v      v(vref)final, the mean over the last 200 ns (2.8-3.0 us)

.param t1v9={vdd > 1.9 ? 200n*1.9/vdd : 200n}
Vcc   vcc 0 pwl(0 0 200n {vdd})
Vddl  vddl 0 {vlogic}
Iref  0 iref 25.0u
Vib   ibias 0 {vdd-0.9}
* replica current: the amplifier biases up at 170-200 ns
Irep  crep 0 pwl(0 0 170n 0 200n 2.40m)
xcmp  vcc vddl iref crep ibias out 0 cmp
* logic input of pa_cal's synchroniser plus its route
Cl    out 0 10f

* 0.1 mV in 1.8 V needs a tolerance well below 1e-4 of the node voltage
.option method=gear reltol=1e-6 vntol=1e-8 abstol=1e-13
.save v(vcc) v(xcmp.vref) v(crep) v(out)
.csparam t1v9v={t1v9}

.control
set num_threads=1
tran 0.2n 3u
meas tran vfin avg v(xcmp.vref) from=2.8u to=3u
meas tran vccf avg v(vcc) from=2.8u to=3u
let err = abs(v(xcmp.vref) - vfin)
meas tran tset when err=1e-4 cross=last
let t80 = t1v9v + 80n
meas tran e80 find err at=t80
let vref_settle_ns = 1e9*(tset - t1v9v)
let vref_err_mv_80ns = 1e3*e80
let irref_err_pct_80ns = 100*e80/(vccf - vfin)
let vref_final_v = vfin
echo
print vref_settle_ns
print vref_err_mv_80ns
print irref_err_pct_80ns
print vref_final_v
.endc
.end
