eband_pa mag: the core's maximum gain at 73 GHz (design review R5)
* The drawn core (pa_core: four segments and Qref with the manifold H-tree and
* L_emit) with its bias loop (bias_mirror), its CB rail (cb_bias, through
* L_cbb = 8 pH; EN high, SEARCH low), Qref at the nominal 0.600 mA (the DAC's reset code), and
* ideal DC blocks and choke, so that the figure is the core's alone.
* The DAC's stand-in has 0.1 V of compliance below VCC: an ideal current
* source drives qc far above VCC in the operating point's first iterations,
* and the self-heating then reads NaN (tt did not converge).
* Prints mag73_db: MAG = |S21/S12| (K - sqrt(K^2 - 1)) where K >= 1, and
* the MSG |S21/S12| where K < 1; k73 and msg73_db for the record.
.include $ROOT/spice/coil.spice
.include $ROOT/spice/pa_core.spice
vvcc vcc 0 {vdd}
xcore brf brep vcb vcbr cout crep qb qc 0 pa_core
xbm vcc qc qb brf brep 0 bias_mirror
xcb vcc vcc 0 vcbx vcbr 0 cb_bias
lcbb vcbx vcb 8p
* Feed Qref 0.600 mA with a real source's compliance
bdac vcc qc i = 0.600m*tanh(max(v(vcc,qc), 0)/0.1)
vrep vcc crep 0
lchoke vcc cout 10n
cb1 p1 brf 100p
cb2 p2 cout 100p
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
op
sp lin 3 72e9 74e9
let dl = S_1_1*S_2_2 - S_1_2*S_2_1
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dl)^2)/(2*mag(S_1_2*S_2_1))
let msg = mag(S_2_1)/mag(S_1_2)
let k73 = kf[1]
let msg73_db = 10*log10(msg[1])
let kk = max(k73, 1)
let mag73_db = 10*log10(msg[1]*(kk - sqrt(kk*kk - 1)))
print k73 msg73_db mag73_db
.endc
.end
