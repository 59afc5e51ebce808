eband_pa mag: the stabilised core's maximum gain at 73 GHz (design review R5)
* The drawn core (pa_core: four segments and Qref with the manifold H-tree and
* L_emit) with its bias loop (bias_mirror), its CB rail (cb_bias, through
* L_cbb = 8 pH; EN high, SEARCH low), Qref at the nominal 0.600 mA (the DAC's
* reset code), taken twice:
*   stabilised  as the amplifier uses it: match_in from port 1 (with the
*               stabiliser RST-LST-CST on the base manifold) and the
*               collector's DC feed (match_out_feed); port 2 at the collector
*               manifold through an ideal DC block. The output's matching
*               section (L2, C2, L3, CDC) is left out.
*   bare        ideal DC blocks and choke at both manifolds, for the record.
* At 73 GHz the stabiliser's 180 ohm branch hardly loads the manifold: the
* bare core's K stays below 1 with it alone, and with match_in alone. Only
* the losses of match_in's coils and of the feed's choke together lift K
* above 1; a lossless network moves neither K nor the MAG (failure notes).
* The DAC's stand-in has 0.1 V of compliance below VCC: an ideal current
* source drives qc far above VCC in the operating point's first iterations,
* and the self-heating then reads NaN (tt did not converge).
* Prints:
*   k73, delta73            K and |S11 S22 - S12 S21| of the stabilised core at 73 GHz
*   mag73_db                its MAG, |S21/S12| (K - sqrt(K^2 - 1)), only where K > 1 and
*                           delta73 < 1 (unconditionally stable): elsewhere no MAG exists
*                           and the missing figure fails the row
*   msg73_db                its MSG |S21/S12|, for the record
*   k73_core, msg73_core_db the bare core's K and MSG, for the record
.include $ROOT/spice/coil.spice
.include $ROOT/spice/pa_core.spice
.include $ROOT/spice/match_in.spice
.include $ROOT/spice/match_out.spice
vvcc vcc 0 {vdd}

* stabilised core, ports 1 and 2
xmin p1 brf 0 match_in
xcore brf brep vcb vcbr cout crep qb qc 0 pa_core
xfeed cout vcc 0 match_out_feed
xbm vcc qc qb brf brep 0 bias_mirror
xcb vcc vcc 0 vcbx vcbr 0 cb_bias
lcbb vcbx vcb 8p
bdac vcc qc i = 0.600m*tanh(max(v(vcc,qc), 0)/0.1)
vrep vcc crep 0
cb2 p2 cout 100p
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

* bare core, ports 3 and 4
xcore0 brf0 brep0 vcb0 vcbr0 cout0 crep0 qb0 qc0 0 pa_core
xbm0 vcc qc0 qb0 brf0 brep0 0 bias_mirror
xcb0 vcc vcc 0 vcbx0 vcbr0 0 cb_bias
lcbb0 vcbx0 vcb0 8p
bdac0 vcc qc0 i = 0.600m*tanh(max(v(vcc,qc0), 0)/0.1)
vrep0 vcc crep0 0
lchoke0 vcc cout0 10n
cb10 p3 brf0 100p
cb20 p4 cout0 100p
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
op
sp lin 3 72e9 74e9
* stabilised core
let dl = S_1_1*S_2_2 - S_1_2*S_2_1
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dl)^2)/(2*mag(S_1_2*S_2_1))
let msg = mag(S_2_1)/mag(S_1_2)
let k73 = kf[1]
let delta73 = mag(dl[1])
let msg73_db = 10*log10(msg[1])
* bare core
let dl0 = S_3_3*S_4_4 - S_3_4*S_4_3
let kf0 = (1 - mag(S_3_3)^2 - mag(S_4_4)^2 + mag(dl0)^2)/(2*mag(S_3_4*S_4_3))
let k73_core = kf0[1]
let msg73_core_db = 10*log10(mag(S_4_3[1])/mag(S_3_4[1]))
print k73 delta73 msg73_db k73_core msg73_core_db
* MAG only where the stabilised core is unconditionally stable
if (k73 gt 1) and (delta73 lt 1)
  let mag73_db = 10*log10(msg[1]*(k73 - sqrt(k73*k73 - 1)))
  print mag73_db
else
  echo "mag: not unconditionally stable at 73 GHz (K = $&k73, |delta| = $&delta73): no MAG"
end
.endc
.end
