* match_out: output matching network, the core's collector manifold to 50 ohm
* (hand-written lumped model; coils from coil.spice, capacitors cap_cmim).
* The core's output at 73 GHz is about 0.5 - j8 ohm, a 0.28 pF collector
* capacitance. LCH, the VCC choke, resonates it and its AC ground is the
* supply decoupling; series L2 and the DC block CDC then bring the 30 ohm
* load line of the class-A cell (Design of Millimeter-wave Power Amplifiers
* using InP HBTs, section 4.1.4: RL = (Vcc - Vknee) / Ipk, here
* (1.9 - 1.2) V / 24 mA = 29 ohm at the CB collector) to 50 ohm.
* Output shunt R-C: RVD-CVD across the supply decoupling damps the choke's
* resonance with CV below 10 GHz, where the cascode has most gain.
* LFEED is the on-chip VCC feed from the pad, 250 um at 0.4 pH/um; without it
* an ideal bench supply would short the damping branch.
.subckt match_out in out vcc vss
* choke, 19.4 pH, to the supply decoupling node
xlch in nv coil l=19.4p
* supply decoupling: 4.1 pF (52 um square) beside 34 ohm + 9.9 pF (81 um)
xcv nv vss cap_cmim w=52e-6 l=52e-6 m=1
rvd nv nvd 34
xcvd nvd vss cap_cmim w=81e-6 l=81e-6 m=1
xlfeed vcc nv coil l=100p
* series coil 55.7 pH, shunt 18 fF, DC block 0.77 pF
xl2 in n2 coil l=55.7p
xc2 n2 vss cap_cmim w=3.45e-6 l=3.45e-6 m=1
xcdc n2 out cap_cmim w=22.6e-6 l=22.6e-6 m=1
.ends match_out
