* match_out: output network
*
* The core's collector manifold to 50 ohm (hand-written lumped model; coils
* from coil.spice, capacitors cap_cmim). The extracted core's output at
* 73 GHz is a low resistance behind about 0.45 pF. LCH, the VCC choke,
* tunes part of it out against the supply decoupling CV; two low-pass
* sections (series L2, shunt C2; series L3, shunt C3), series L4 and the
* DC block CDC then present the load line: 125 - j248 mS at the collector
* manifold's centre at slow_hot, about 40 ohm at the segments' collectors
* with the H-tree taken in (Design of Millimeter-wave Power Amplifiers
* using InP Heterojunction Bipolar Transistors, section 4.1.4: RL =
* (Vcc - Vknee)/Ipk). Two gentle sections in place of one hold the load's
* conductance within 8 % when every cap_cmim moves by 10 % (116 - j243 mS
* at the crossing of slow HBTs with fast capacitors). Sizes from the same search
* as match_in. RVD-CVD across CV damps the choke's resonance with CV and
* the loop through LFEED below 10 GHz, where the cascode has most gain.
* LFEED is the on-chip feed from the vccpa pad, 250 um at 0.4 pH/um.
* The collector's DC feed (LCH, CV, RVD-CVD, LFEED) is a subcircuit of its
* own so that bench mag can take it with the core: its losses, with those
* of match_in, hold the core's K above 1 at 73 GHz.
.subckt match_out_feed in vcc vss
* choke, 9.92 pH, to the supply decoupling node
xlch in nv coil l=9.92p
* supply decoupling: 4.6 pF beside 98 ohm (rsil 1u/13u) + 3.0 pF
xcv nv vss cap_cmim w=55.6e-6 l=55.6e-6 m=1
xrvd nv nvd vss rsil w=1e-6 l=13e-6 b=0 m=1
xcvd nvd vss cap_cmim w=44.9e-6 l=44.9e-6 m=1
xlfeed vcc nv coil l=100p
.ends match_out_feed

.subckt match_out in out vcc vss
xfeed in vcc vss match_out_feed
* series 36.28 pH, shunt 0.14 pF
xl2 in n2 coil l=36.28p
xc2 n2 vss cap_cmim w=9.7e-6 l=9.7e-6 m=1
* series 107.02 pH, shunt 63 fF
xl3 n2 n3 coil l=107.02p
xc3 n3 vss cap_cmim w=6.45e-6 l=6.45e-6 m=1
* series 65.35 pH
xl4 n3 n4 coil l=65.35p
* DC block, 3.6 pF
xcdc n4 out cap_cmim w=48.88e-6 l=48.88e-6 m=1
.ends match_out
