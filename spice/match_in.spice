* match_in: input network
*
* 50 ohm to the core's base manifold (hand-written lumped model; coils from
* coil.spice at Q 15, capacitors the kit's cap_cmim at 1.5 fF/um^2, +-10 %
* at the wcs/bcs corners). The extracted core's input at 73 GHz is about
* 0.5 + j7 ohm: a low resistance behind the base manifold's H-tree.
* Two low-pass L-sections (shunt C0, series L0; shunt C1, series L1) and a
* shunt C1B lift it towards 50 ohm; the DC block CDC sits at the core side,
* where it also cancels the H-tree's excess series reactance. The sizes
* came from one search over the extracted core's S-parameters (drawn
* ground plane) at the five corners and the crossing of fast transistors
* with slow passives at once (scripts/match_search.py): the least gain at
* 73 GHz over the corners, flatness <= 1.4 dB (1.7 dB at the crossing),
* mu >= 1.02 from 1 to 200 GHz and its least local minimum >= 1.06 at
* every corner, and >= 1.03 at fast_cold with L_emit and L_cbb at 0.5 and
* 2 times their drawn estimates, the load at the collectors held within
* 5 % of its conductance before.
* Stabiliser (design review R4): the ballast's Rb parallel Cb damps nothing
* above 100 MHz. A series trap LST-CST with RST from the manifold to
* ground, resonant at 5.2 GHz, loads the manifold from 1 to 30 GHz; at
* 73 GHz its 180 ohm of reactance costs little.
.subckt match_in in out vss
* first section: shunt 69 fF, series 31.8 pH
xc0 in vss cap_cmim w=6.7e-6 l=6.7e-6 m=1
xl0 in n1 coil l=31.8p
* second section: shunt 97 fF, series 9.4 pH
xc1 n1 vss cap_cmim w=8.0e-6 l=8.0e-6 m=1
xl1 n1 n2 coil l=9.4p
* shunt 0.48 pF
xc1b n2 vss cap_cmim w=17.9e-6 l=17.9e-6 m=1
* DC block at the manifold, 0.34 pF: -j6.4 ohm at 73 GHz
xcdc n2 out cap_cmim w=15.0e-6 l=15.0e-6 m=1
* stabiliser: 1.4 ohm (rsil 10u/0.7u) + 400 pH + 2.33 pF to ground
xrst out st1 vss rsil w=10e-6 l=0.7e-6 b=0 m=1
xlst st1 st2 coil l=400p
xcst st2 vss cap_cmim w=39.4e-6 l=39.4e-6 m=1
* broadband damper: 470 ohm (rppd 2u/3.4u) behind a 0.61 pF block. The
* segments' common emitter return (L_emit) couples output to input; at
* twice its drawn estimate mu fell to 0.94 at 78-80 GHz at fast_cold, just
* above the band, too close for a tuned trap. A short rppd, since a long
* rsil's substrate capacitance (about 10 fF at 1u/72u) shunts it at 73 GHz.
xrsb out sb1 vss rppd w=2e-6 l=3.4e-6 b=0 m=1
xcsb sb1 vss cap_cmim w=20e-6 l=20e-6 m=1
.ends match_in
