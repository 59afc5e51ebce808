* match_out: output matching network, the core's collector manifold to 50 ohm
* (hand-written lumped model; coils from coil.spice, capacitors cap_cmim).
* The core's output at 73 GHz is about 0.5 - j8 ohm, a 0.28 pF collector
* capacitance. LCH, the VCC choke, tunes it out against the supply
* decoupling; series L2, shunt C2 and the DC block CDC then bring the 30 ohm
* load line of the class-A cell (Design of Millimeter-wave Power Amplifiers
* using InP Heterojunction Bipolar Transistors, section 4.1.4:
* RL = (Vcc - Vknee) / Ipk, here (1.9 - 1.2) V / 24 mA = 29 ohm at the CB
* collector) to 50 ohm. Sizes from the same five-corner search as match_in.
* Output shunt R-C: RVD-CVD across the supply decoupling CV damps the
* choke's resonance with CV, and the loop through LFEED, below 10 GHz,
* where the cascode has most gain.
* LFEED is the on-chip VCC feed from the pad, 250 um at 0.4 pH/um; without it
* an ideal bench supply would short the damping branch.
.subckt match_out in out vcc vss
* choke, 27 pH, to the supply decoupling node
xlch in nv coil l=27p
* supply decoupling: 1.9 pF (35.7 um square) beside 100 ohm (rsil 1u/13u) + 3.0 pF (44.9 um)
xcv nv vss cap_cmim w=35.7e-6 l=35.7e-6 m=1
xrvd nv nvd vss rsil w=1e-6 l=13e-6 b=0 m=1
xcvd nvd vss cap_cmim w=44.9e-6 l=44.9e-6 m=1
xlfeed vcc nv coil l=100p
* series coil 62 pH, shunt 58 fF, DC block 1.2 pF
xl2 in n2 coil l=62p
xc2 n2 vss cap_cmim w=6.2e-6 l=6.2e-6 m=1
xcdc n2 out cap_cmim w=28.2e-6 l=28.2e-6 m=1
.ends match_out
