* match_out: output network
*
* The core's collector manifold to 50 ohm (hand-written lumped model; coils
* from coil.spice, capacitors cap_cmim). The extracted core's output at
* 73 GHz is a low resistance behind about 0.45 pF. LCH, the VCC choke,
* tunes most of it out against the supply decoupling CV; series L2, shunt
* C2, series L3 and the DC block CDC then present the load line: about
* 40 ohm at the segments' collectors at slow_hot, with the collector
* manifold's H-tree taken in (Design of Millimeter-wave Power Amplifiers
* using InP Heterojunction Bipolar Transistors, section 4.1.4: RL =
* (Vcc - Vknee)/Ipk; the search traded a lower load line for gain, and
* OP1dB keeps its margin at 40 ohm). Sizes from the same search as
* match_in, which held the collectors' load conductance within 5 %. RVD-CVD across CV damps the choke's resonance with CV and
* the loop through LFEED below 10 GHz, where the cascode has most gain.
* LFEED is the on-chip feed from the vccpa pad, 250 um at 0.4 pH/um.
* The collector's DC feed (LCH, CV, RVD-CVD, LFEED) is a subcircuit of its
* own so that bench mag can take it with the core: its losses, with those
* of match_in, hold the core's K above 1 at 73 GHz.
.subckt match_out_feed in vcc vss
* choke, 9.7 pH, to the supply decoupling node
xlch in nv coil l=9.7p
* supply decoupling: 4.6 pF beside 98 ohm (rsil 1u/13u) + 3.0 pF
xcv nv vss cap_cmim w=55.6e-6 l=55.6e-6 m=1
xrvd nv nvd vss rsil w=1e-6 l=13e-6 b=0 m=1
xcvd nvd vss cap_cmim w=44.9e-6 l=44.9e-6 m=1
xlfeed vcc nv coil l=100p
.ends match_out_feed

.subckt match_out in out vcc vss
xfeed in vcc vss match_out_feed
* series 49.2 pH, shunt 93 fF, series 71.3 pH
xl2 in n2 coil l=49.2p
xc2 n2 vss cap_cmim w=7.8e-6 l=7.8e-6 m=1
xl3 n2 n3 coil l=71.3p
* DC block, 6 pF
xcdc n3 out cap_cmim w=63.2e-6 l=63.2e-6 m=1
.ends match_out
