* match_in: input network
*
* 50 ohm to the core's base manifold (hand-written lumped model; coils from
* coil.spice at Q 15, capacitors the kit's cap_cmim at 1.5 fF/um^2, +-10 %
* at the wcs/bcs corners). The extracted core's input at 73 GHz is about
* 0.6 + j8.2 ohm: a low resistance behind the base manifold's H-tree.
* A low-pass L-section (shunt C1, series L1), the shunt C1B and the DC
* block CDC at the manifold lift it towards 50 ohm. The sizes came from
* one search over the extracted core's S-parameters (drawn ground plane)
* at the five corners and both crossings of transistors with passives
* (scripts/match_search.py). Every cap_cmim moves by 10 % with the
* capacitor corner whatever the HBT corner, and the core's input Q is
* about 13, so no lumped L-C match holds 6 dB at 73 GHz both with slow
* HBTs and fast capacitors (ss_bcs_hot: 4.96 dB) and with the rest of the
* rows at every corner: the search raised that crossing's gain as far as
* it could while it held, at every corner, S21 at 73 GHz >= 8.05 dB and
* the flatness <= 1.76 dB, mu >= 1.02 from 1 to 200 GHz and its least
* local minimum >= 1.05 (>= 1.03 at fast_cold with L_emit and L_cbb at
* 0.5 and 2 times their drawn estimates), K >= 1.05 and MAG >= 12.5 dB of
* the stabilised core (bench mag), whose only damping at 73 GHz is the
* loss of L1 and of the feed's choke, and the load line at the collectors
* (bench model's OP1dB). The input is left mismatched at the fast corners,
* which flattens their gain.
* Stabiliser (design review R4): the ballast's Rb parallel Cb damps nothing
* above 100 MHz. A series trap LST-CST with RST from the manifold to
* ground, resonant at 5.2 GHz, loads the manifold from 1 to 30 GHz; at
* 73 GHz its 180 ohm of reactance costs little.
.subckt match_in in out vss
* shunt 93 fF, series 16.01 pH
xc1 in vss cap_cmim w=7.83e-6 l=7.83e-6 m=1
xl1 in n2 coil l=16.01p
* shunt 0.20 pF
xc1b n2 vss cap_cmim w=11.63e-6 l=11.63e-6 m=1
* DC block at the manifold, 0.60 pF: -j3.6 ohm at 73 GHz, against the
* H-tree's inductance
xcdc n2 out cap_cmim w=19.95e-6 l=19.95e-6 m=1
* stabiliser: 1.4 ohm (rsil 10u/0.7u) + 400 pH + 2.33 pF to ground
xrst out st1 vss rsil w=10e-6 l=0.7e-6 b=0 m=1
xlst st1 st2 coil l=400p
xcst st2 vss cap_cmim w=39.4e-6 l=39.4e-6 m=1
* broadband damper: 410 ohm (rppd 2u/2.92u) behind a 63 fF block. The
* segments' common emitter return (L_emit) couples output to input; at
* twice its drawn estimate mu fell to 0.94 at 78-80 GHz at fast_cold, just
* above the band, too close for a tuned trap. A short rppd, since a long
* rsil's substrate capacitance (about 10 fF at 1u/72u) shunts it at 73 GHz;
* at 2u/8.43u the rppd itself read 891 - j541 ohm.
xrsb out sb1 vss rppd w=2e-6 l=2.92e-6 b=0 m=1
xcsb sb1 vss cap_cmim w=6.4e-6 l=6.4e-6 m=1
.ends match_in
