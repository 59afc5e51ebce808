bias_dac cold start: settling of the output current at the reset code 10000
* The sign-off tool supplies models, temperature and the cell netlists (bias_dac,
* lvl_shift, cmp). bias_dac ports: vcc vddl ibias d4 d3 d2 d1 d0 idac vss.
* The amplifier's cold start as the DAC sees it (bench cal): VCC ramps 0 -> vdd in
* 200 ns; VDDL is there from t = 0 and the bits hold the reset code 10000 from t = 0.
* The DAC's reference is sunk from ibias by a comparator instance (its ibias copy
* of IREF), so the reference arrives as it does in the amplifier: IREF (25.0 uA)
* through an hv PMOS mirror on VCC, the replica's 4.80 mA drawn out of crep as the amplifier
* biases up (170-200 ns), the comparator's out pin on a 1 Mohm load. idac is held
* at 0.8 V (Qref's collector in the bias loop) by an ideal source, so that node's
* 50 pF has no part here and is left out.
* POR_N rises when VCC reaches 1.9 V (t1v9); the calibration's first
* decision is about 190 ns later.
* Prints:
*   idac_settle_ns    time after t1v9 after which |I(idac) - I_final| stays below
*                     0.83 uA (0.1 LSB); must be at most 80 ns
*   idac_err_ua_80ns  |I(idac) - I_final| at t1v9 + 80 ns (uA)
*   idac_final_ua     I_final: the mean of I(idac) over the last 100 ns of 1 us
*   ibias_final_v     the reference's cascode gate line at the end

.param t1v9={vdd > 1.9 ? 200n*1.9/vdd : 200n}
Vcc   vcc 0 pwl(0 0 200n {vdd})
Vddl  vddl 0 {vlogic}
Vd4   d4 0 {vlogic}
Vd3   d3 0 0
Vd2   d2 0 0
Vd1   d1 0 0
Vd0   d0 0 0
X1    vcc vddl ibias d4 d3 d2 d1 d0 idac 0 bias_dac
* the reference: the comparator's 1:1 copy of IREF sinks from ibias
vrs   vcc vrs 0
.include $ROOT/benches/iref_src.spice
Irep  crep 0 pwl(0 0 170n 0 200n 4.80m)
xcmp  vcc vddl iref crep ibias out 0 cmp
Rout  out 0 1meg
* the bias loop holds the DAC's output near 0.8 V
Vidac idac 0 0.8

* 0.1 LSB is 0.14 % of the 600 uA: the tolerance is set well below that
.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7
.save i(Vidac) v(vcc) v(ibias)
.csparam t1v9v={t1v9}

.control
set num_threads=1
tran 0.2n 1u
meas tran ifin avg i(Vidac) from=0.9u to=1u
meas tran vibf avg v(ibias) from=0.9u to=1u
let err = abs(i(Vidac) - ifin)
meas tran tset when err=0.83e-6 cross=last
let t80 = t1v9v + 80n
meas tran e80 find err at=t80
let idac_settle_ns = 1e9*(tset - t1v9v)
let idac_err_ua_80ns = 1e6*e80
let idac_final_ua = 1e6*ifin
let ibias_final_v = vibf
echo
print idac_settle_ns
print idac_err_ua_80ns
print idac_final_ua
print ibias_final_v
.endc
.end
