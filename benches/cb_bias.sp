cb_bias: the CB-rail regulators on the core's real load
* The sign-off tool supplies models, temperature, vdd and the cells (cb_bias,
* pa_cell, pa_ref). Ports of cb_bias: vcc en search vcb vcbr vss.
* Load: four pa_cell segments (40 power and 8 replica fingers), vcb joined to
* the core through L_cbb = 8 pH and the H-tree (14 pH to each pair, 10 pH to
* each segment), vcbr straight to the segments; cout and crep on VCC through
* zero-volt meters. The bases come from an ideal bench loop: Qref (pa_ref)
* holds its collector at 1.0 V through a meter, an integrator with a slow
* pole (crossover a few kHz) drives vb until Qref carries 0.6 mA, vb feeds brf
* through 216 ohm, brep through 1.08 kohm and qb through 8.64 kohm, so that
* each finger carries about 0.6 mA. EN and SEARCH (its complement) are
* VCC-level with 1 ns edges, as from the level shifter.
* Run 1: VCC ramps 0 -> vdd in 200 ns (bench cal) with EN low and SEARCH high;
*   at ten = 1.5 us EN rises (run mode); at toff = 3 us it falls again (a
*   POR_N pulse: back to search); the run ends at 3.4 us.
* Run 2: the same with VCC ramping over 10 us (slow start), ten = 12 us.
* Prints (run 1 unless named):
*   vcbr_err_mv        vcbr - 0.78 VCC in search mode (mean 1.3-1.5 us)
*   vcb_err_mv         vcb at the core's rail centre - 0.78 VCC in run mode (mean 2.8-3 us)
*   sink_r_ua          vcbr's NMOS sink current in search mode
*   sink_ua            vcb's NMOS sink current in run mode
*   vcbr_start_ns      time from VCC at 0.95 vdd until vcbr stays within 2 % of its final value
*   vcbr_peak_mv       vcbr's highest excursion above its final value during start-up
*   vcbr_track_mv      the largest |vcbr - 0.78 VCC| from VCC = 1.5 V until EN
*   vcbr_start_slow_ns, vcbr_peak_slow_mv, vcbr_err_slow_mv, vcbr_track_slow_mv
*                      the same for run 2 (vcbr_start_slow_ns follows VCC's own
*                      last 5 %, which takes 500 ns)
*   vcb_off_mv         vcb at the core while EN is low (mean 1.3-1.5 us)
*   vcbr_off_mv        vcbr while SEARCH is low (mean 2.8-3 us)
*   vcb_settle_ns      time after EN until vcb stays within 2 % of its final value
*   iq_settle_ns       time after EN until the cell's current stays within 2 % of its final value
*   iq_peak_ratio      the cell's highest current after EN over its final value
*   vcb_peak_ratio     vcb's highest value after EN over its final value
*   iq_final_ma        the cell's current in run mode
*   vcbr_resettle_ns   time after EN falls until vcbr stays within 2 % of its final value
*   vcb_fall_ns        time after EN falls until vcb is below 0.1 V
*   iq_off_ns          time after EN falls until the cell's current is below 1 % of its run value
*   idd_search_ua, idd_run_ua   cb_bias's own supply current in search and in run mode
*   pdc_run_uw         cb_bias's own DC power in run mode

.param ten1=1.5u toff1=3u tend1=3.4u ten2=12u tend2=13.5u
.param tr=200n ten={ten1} toff={toff1}
* supply: 0 -> vdd over tr
vvcc vcc 0 pwl(0 0 {tr} {vdd})
* cb_bias's own supply, metered
vicb vcc vccb 0
* enable: 1 ns edges, up at ten and down at toff; SEARCH is its complement,
* both on VCC
venr enr 0 pwl(0 0 {ten} 0 {ten+1n} 1 {toff} 1 {toff+1n} 0)
ben en 0 v = v(vcc) * v(enr)
bsr search 0 v = v(vcc) * (1 - v(enr))
xcb vccb en search vcbo vcbr 0 cb_bias

* vcb to the core: L_cbb, then the H-tree to the four segments
lcbb vcbo vcbc 8p
lv12 vcbc v12 14p
lv34 vcbc v34 14p
lv1 v12 v1 10p
lv2 v12 v2 10p
lv3 v34 v3 10p
lv4 v34 v4 10p

* the four segments; collectors metered to VCC
viq vcc cq 0
virep vcc crq 0
xs1 brf brep v1 vcbr cq crq 0 pa_cell
xs2 brf brep v2 vcbr cq crq 0 pa_cell
xs3 brf brep v3 vcbr cq crq 0 pa_cell
xs4 brf brep v4 vcbr cq crq 0 pa_cell

* ideal bench bias loop: Qref at 0.6 mA, collector held at 1.0 V
xref qb qc 0 pa_ref
vqc qcs 0 1.0
vqm qcs qc 0
* integrator: nvi rises while Qref carries less than 0.6 mA
iset 0 nvi 0.6m
fq nvi 0 vqm 1
cint nvi 0 100n
rint nvi 0 100meg
evb vb 0 nvi 0 1
rfb vb brf 216
rfr vb brep 1.08k
rfq vb qb 8.64k

.option method=gear reltol=1e-4
.save v(vcc) v(vcbo) v(vcbc) v(vcbr) v(en) i(vicb) i(viq) i(virep) @n.xcb.xmn.nsg13_hv_nmos[ids] @n.xcb.xmnr.nsg13_hv_nmos[ids]
.csparam ten1v={ten1} toff1v={toff1} tend1v={tend1} ten2v={ten2} tend2v={tend2}

.control
set num_threads=1
* ---- run 1: 200 ns ramp, EN at 1.5 us ----
tran 0.1n $&tend1v 0 1n
let a1 = ten1v - 200n
let b1 = toff1v - 200n
let c1 = tend1v - 100n
let t95 = 200n*0.95
meas tran vccs avg v(vcc) from=$&a1 to=$&ten1v
meas tran vcbrs avg v(vcbr) from=$&a1 to=$&ten1v
meas tran vcboff avg v(vcbc) from=$&a1 to=$&ten1v
meas tran sinkr avg @n.xcb.xmnr.nsg13_hv_nmos[ids] from=$&a1 to=$&ten1v
meas tran iddsr avg i(vicb) from=$&a1 to=$&ten1v
meas tran vccr avg v(vcc) from=$&b1 to=$&toff1v
meas tran vcbf avg v(vcbc) from=$&b1 to=$&toff1v
meas tran vcbroff avg v(vcbr) from=$&b1 to=$&toff1v
meas tran sink avg @n.xcb.xmn.nsg13_hv_nmos[ids] from=$&b1 to=$&toff1v
meas tran iddr avg i(vicb) from=$&b1 to=$&toff1v
meas tran iqf avg i(viq) from=$&b1 to=$&toff1v
* vcbr's start-up
let errr = abs(v(vcbr) - vcbrs)
let thr = 0.02*vcbrs
meas tran tr_set when errr=$&thr cross=last from=0 to=$&ten1v
meas tran vr_max max v(vcbr) from=0 to=$&ten1v
* vcbr against 0.78 VCC from VCC = 1.5 V on
let trk = abs(v(vcbr) - 0.78*v(vcc))
let t15 = 200n*1.5/vccs
meas tran trk_max max trk from=$&t15 to=$&ten1v
* vcb and the cell's current after EN
let errb = abs(v(vcbc) - vcbf)
let thb = 0.02*vcbf
meas tran tb_set when errb=$&thb cross=last from=$&ten1v to=$&toff1v
let erri = abs(i(viq) - iqf)
let thi = 0.02*abs(iqf)
meas tran ti_set when erri=$&thi cross=last from=$&ten1v to=$&toff1v
meas tran iq_max max i(viq) from=$&ten1v to=$&toff1v
meas tran vb_max max v(vcbc) from=$&ten1v to=$&toff1v
* back to search at toff1 (a POR_N pulse): vcbr up again, vcb down
meas tran vcbrs3 avg v(vcbr) from=$&c1 to=$&tend1v
let errr3 = abs(v(vcbr) - vcbrs3)
let thr3 = 0.02*vcbrs3
meas tran tr3_set when errr3=$&thr3 cross=last from=$&toff1v to=$&tend1v
meas tran tb_fall when v(vcbc)=0.1 fall=last from=$&toff1v to=$&tend1v
let thoff = 0.01*iqf
meas tran ti_off when i(viq)=$&thoff fall=last from=$&toff1v to=$&tend1v
let vcbr_err_mv = 1e3*(vcbrs - 0.78*vccs)
let vcb_err_mv = 1e3*(vcbf - 0.78*vccr)
let sink_r_ua = 1e6*sinkr
let sink_ua = 1e6*sink
let vcbr_start_ns = 1e9*(tr_set - t95)
let vcbr_peak_mv = 1e3*(vr_max - vcbrs)
let vcbr_track_mv = 1e3*trk_max
let vcb_off_mv = 1e3*vcboff
let vcbr_off_mv = 1e3*vcbroff
let vcb_settle_ns = 1e9*(tb_set - ten1v)
let iq_settle_ns = 1e9*(ti_set - ten1v)
let iq_peak_ratio = iq_max/iqf
let vcb_peak_ratio = vb_max/vcbf
let iq_final_ma = 1e3*iqf
let vcbr_resettle_ns = 1e9*(tr3_set - toff1v)
let vcb_fall_ns = 1e9*(tb_fall - toff1v)
let iq_off_ns = 1e9*(ti_off - toff1v)
let idd_search_ua = 1e6*iddsr
let idd_run_ua = 1e6*iddr
let pdc_run_uw = 1e6*iddr*vccr
echo
print vcbr_err_mv
print vcb_err_mv
print sink_r_ua
print sink_ua
print vcbr_start_ns
print vcbr_peak_mv
print vcbr_track_mv
print vcb_off_mv
print vcbr_off_mv
print vcb_settle_ns
print iq_settle_ns
print iq_peak_ratio
print vcb_peak_ratio
print iq_final_ma
print vcbr_resettle_ns
print vcb_fall_ns
print iq_off_ns
print idd_search_ua
print idd_run_ua
print pdc_run_uw
* ---- run 2: 10 us ramp ----
alterparam tr=10u
alterparam ten=12u
alterparam toff=20u
reset
tran 1n $&tend2v 0 5n
let a2 = ten2v - 500n
let t95s = 10u*0.95
meas tran vccs2 avg v(vcc) from=$&a2 to=$&ten2v
meas tran vcbrs2 avg v(vcbr) from=$&a2 to=$&ten2v
let errr2 = abs(v(vcbr) - vcbrs2)
let thr2 = 0.02*vcbrs2
meas tran tr_set2 when errr2=$&thr2 cross=last from=0 to=$&ten2v
meas tran vr_max2 max v(vcbr) from=0 to=$&ten2v
let trk2 = abs(v(vcbr) - 0.78*v(vcc))
let t15s = 10u*1.5/vccs2
meas tran trk_max2 max trk2 from=$&t15s to=$&ten2v
let vcbr_start_slow_ns = 1e9*(tr_set2 - t95s)
let vcbr_peak_slow_mv = 1e3*(vr_max2 - vcbrs2)
let vcbr_err_slow_mv = 1e3*(vcbrs2 - 0.78*vccs2)
let vcbr_track_slow_mv = 1e3*trk_max2
print vcbr_start_slow_ns
print vcbr_peak_slow_mv
print vcbr_err_slow_mv
print vcbr_track_slow_mv
.endc
.end
