bias_dac code sweep: all 32 codes, one every 100 ns, idac held at 0.8 V
* Ibias is the comparator's 1:1 copy of IREF (25 uA, sunk). Idac is held at 0.8 V
* (mid-range of Qref's collector) with its 2 pF load beside the source; the current
* through Vidac is the DAC output. Code k (k >= 1) is applied at t = 100 ns + k*100 ns;
* code 0 holds from 0 to 200 ns. Each code is sampled 90 ns after its edge, and
* 10 ns after its edge for the settling error (quarter LSB allowed).
* VCC ramps 0 -> vdd in 20 ns from t = 0, so the level shifters (latches) start from
* a defined state, not from a DC operating point (at slow_cold the DC start failed:
* timestep too small at the initial time point); the DAC settles by 100 ns.
* Inom = 600 uA (architecture: DAC span).

Vcc vcc 0 pwl(0 0 20n {vdd})
Vddl vddl 0 {vlogic}
Ib ibias 0 25u
Vidac idac 0 0.8
Cload idac 0 2p
Vd0 d0 0 pulse(0 {vlogic} 200n 0.1n 0.1n 99.9n 200n)
Vd1 d1 0 pulse(0 {vlogic} 300n 0.1n 0.1n 199.9n 400n)
Vd2 d2 0 pulse(0 {vlogic} 500n 0.1n 0.1n 399.9n 800n)
Vd3 d3 0 pulse(0 {vlogic} 900n 0.1n 0.1n 799.9n 1600n)
Vd4 d4 0 pulse(0 {vlogic} 1700n 0.1n 0.1n 1599.9n 3200n)
X1 vcc vddl ibias d4 d3 d2 d1 d0 idac 0 bias_dac

.options method=gear reltol=1e-4
.tran 0.1n 3300n

* output current at each code (uA), 90 ns after the edge
.meas tran c0 find par('1e6*i(Vidac)') at=190n
.meas tran c1 find par('1e6*i(Vidac)') at=290n
.meas tran c2 find par('1e6*i(Vidac)') at=390n
.meas tran c3 find par('1e6*i(Vidac)') at=490n
.meas tran c4 find par('1e6*i(Vidac)') at=590n
.meas tran c5 find par('1e6*i(Vidac)') at=690n
.meas tran c6 find par('1e6*i(Vidac)') at=790n
.meas tran c7 find par('1e6*i(Vidac)') at=890n
.meas tran c8 find par('1e6*i(Vidac)') at=990n
.meas tran c9 find par('1e6*i(Vidac)') at=1090n
.meas tran c10 find par('1e6*i(Vidac)') at=1190n
.meas tran c11 find par('1e6*i(Vidac)') at=1290n
.meas tran c12 find par('1e6*i(Vidac)') at=1390n
.meas tran c13 find par('1e6*i(Vidac)') at=1490n
.meas tran c14 find par('1e6*i(Vidac)') at=1590n
.meas tran c15 find par('1e6*i(Vidac)') at=1690n
.meas tran c16 find par('1e6*i(Vidac)') at=1790n
.meas tran c17 find par('1e6*i(Vidac)') at=1890n
.meas tran c18 find par('1e6*i(Vidac)') at=1990n
.meas tran c19 find par('1e6*i(Vidac)') at=2090n
.meas tran c20 find par('1e6*i(Vidac)') at=2190n
.meas tran c21 find par('1e6*i(Vidac)') at=2290n
.meas tran c22 find par('1e6*i(Vidac)') at=2390n
.meas tran c23 find par('1e6*i(Vidac)') at=2490n
.meas tran c24 find par('1e6*i(Vidac)') at=2590n
.meas tran c25 find par('1e6*i(Vidac)') at=2690n
.meas tran c26 find par('1e6*i(Vidac)') at=2790n
.meas tran c27 find par('1e6*i(Vidac)') at=2890n
.meas tran c28 find par('1e6*i(Vidac)') at=2990n
.meas tran c29 find par('1e6*i(Vidac)') at=3090n
.meas tran c30 find par('1e6*i(Vidac)') at=3190n
.meas tran c31 find par('1e6*i(Vidac)') at=3290n
* 10 ns after each edge
.meas tran e1 find par('1e6*i(Vidac)') at=210n
.meas tran e2 find par('1e6*i(Vidac)') at=310n
.meas tran e3 find par('1e6*i(Vidac)') at=410n
.meas tran e4 find par('1e6*i(Vidac)') at=510n
.meas tran e5 find par('1e6*i(Vidac)') at=610n
.meas tran e6 find par('1e6*i(Vidac)') at=710n
.meas tran e7 find par('1e6*i(Vidac)') at=810n
.meas tran e8 find par('1e6*i(Vidac)') at=910n
.meas tran e9 find par('1e6*i(Vidac)') at=1010n
.meas tran e10 find par('1e6*i(Vidac)') at=1110n
.meas tran e11 find par('1e6*i(Vidac)') at=1210n
.meas tran e12 find par('1e6*i(Vidac)') at=1310n
.meas tran e13 find par('1e6*i(Vidac)') at=1410n
.meas tran e14 find par('1e6*i(Vidac)') at=1510n
.meas tran e15 find par('1e6*i(Vidac)') at=1610n
.meas tran e16 find par('1e6*i(Vidac)') at=1710n
.meas tran e17 find par('1e6*i(Vidac)') at=1810n
.meas tran e18 find par('1e6*i(Vidac)') at=1910n
.meas tran e19 find par('1e6*i(Vidac)') at=2010n
.meas tran e20 find par('1e6*i(Vidac)') at=2110n
.meas tran e21 find par('1e6*i(Vidac)') at=2210n
.meas tran e22 find par('1e6*i(Vidac)') at=2310n
.meas tran e23 find par('1e6*i(Vidac)') at=2410n
.meas tran e24 find par('1e6*i(Vidac)') at=2510n
.meas tran e25 find par('1e6*i(Vidac)') at=2610n
.meas tran e26 find par('1e6*i(Vidac)') at=2710n
.meas tran e27 find par('1e6*i(Vidac)') at=2810n
.meas tran e28 find par('1e6*i(Vidac)') at=2910n
.meas tran e29 find par('1e6*i(Vidac)') at=3010n
.meas tran e30 find par('1e6*i(Vidac)') at=3110n
.meas tran e31 find par('1e6*i(Vidac)') at=3210n
* supply currents at code 16 (uA): 1700 ns to 1790 ns
.meas tran icc_ua avg par('-1e6*i(Vcc)') from=1720n to=1790n
.meas tran iddl_ua avg par('-1e6*i(Vddl)') from=1720n to=1790n
.meas tran pcc_mw param='icc_ua*vdd*1e-3'
.meas tran i0_ua param='c0'
.meas tran i16_ua param='c16'
.meas tran i31_ua param='c31'
.meas tran lsb_ua param='(c31-c0)/31'
.meas tran lsb_pct param='lsb_ua/600*100'
.meas tran s1 param='(c1-c0)/lsb_ua'
.meas tran s2 param='(c2-c1)/lsb_ua'
.meas tran s3 param='(c3-c2)/lsb_ua'
.meas tran s4 param='(c4-c3)/lsb_ua'
.meas tran s5 param='(c5-c4)/lsb_ua'
.meas tran s6 param='(c6-c5)/lsb_ua'
.meas tran s7 param='(c7-c6)/lsb_ua'
.meas tran s8 param='(c8-c7)/lsb_ua'
.meas tran s9 param='(c9-c8)/lsb_ua'
.meas tran s10 param='(c10-c9)/lsb_ua'
.meas tran s11 param='(c11-c10)/lsb_ua'
.meas tran s12 param='(c12-c11)/lsb_ua'
.meas tran s13 param='(c13-c12)/lsb_ua'
.meas tran s14 param='(c14-c13)/lsb_ua'
.meas tran s15 param='(c15-c14)/lsb_ua'
.meas tran s16 param='(c16-c15)/lsb_ua'
.meas tran s17 param='(c17-c16)/lsb_ua'
.meas tran s18 param='(c18-c17)/lsb_ua'
.meas tran s19 param='(c19-c18)/lsb_ua'
.meas tran s20 param='(c20-c19)/lsb_ua'
.meas tran s21 param='(c21-c20)/lsb_ua'
.meas tran s22 param='(c22-c21)/lsb_ua'
.meas tran s23 param='(c23-c22)/lsb_ua'
.meas tran s24 param='(c24-c23)/lsb_ua'
.meas tran s25 param='(c25-c24)/lsb_ua'
.meas tran s26 param='(c26-c25)/lsb_ua'
.meas tran s27 param='(c27-c26)/lsb_ua'
.meas tran s28 param='(c28-c27)/lsb_ua'
.meas tran s29 param='(c29-c28)/lsb_ua'
.meas tran s30 param='(c30-c29)/lsb_ua'
.meas tran s31 param='(c31-c30)/lsb_ua'
.meas tran dnl_max_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(s1-1),abs(s2-1)),abs(s3-1)),abs(s4-1)),abs(s5-1)),abs(s6-1)),abs(s7-1)),abs(s8-1)),abs(s9-1)),abs(s10-1)),abs(s11-1)),abs(s12-1)),abs(s13-1)),abs(s14-1)),abs(s15-1)),abs(s16-1)),abs(s17-1)),abs(s18-1)),abs(s19-1)),abs(s20-1)),abs(s21-1)),abs(s22-1)),abs(s23-1)),abs(s24-1)),abs(s25-1)),abs(s26-1)),abs(s27-1)),abs(s28-1)),abs(s29-1)),abs(s30-1)),abs(s31-1))'
.meas tran step_min_lsb param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(s1,s2),s3),s4),s5),s6),s7),s8),s9),s10),s11),s12),s13),s14),s15),s16),s17),s18),s19),s20),s21),s22),s23),s24),s25),s26),s27),s28),s29),s30),s31)'
.meas tran monotonic param='step_min_lsb > 0 ? 1 : 0'
.meas tran settle_err_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(e1-c1),abs(e2-c2)),abs(e3-c3)),abs(e4-c4)),abs(e5-c5)),abs(e6-c6)),abs(e7-c7)),abs(e8-c8)),abs(e9-c9)),abs(e10-c10)),abs(e11-c11)),abs(e12-c12)),abs(e13-c13)),abs(e14-c14)),abs(e15-c15)),abs(e16-c16)),abs(e17-c17)),abs(e18-c18)),abs(e19-c19)),abs(e20-c20)),abs(e21-c21)),abs(e22-c22)),abs(e23-c23)),abs(e24-c24)),abs(e25-c25)),abs(e26-c26)),abs(e27-c27)),abs(e28-c28)),abs(e29-c29)),abs(e30-c30)),abs(e31-c31))/lsb_ua'
.end
