* match_in: input network
*
* 50 ohm to the core's base manifold (hand-written lumped model; coils from
* coil.spice at Q 15, capacitors the kit's cap_cmim at 1.5 fF/um^2, +-10 %
* at the wcs/bcs corners). The extracted core's input at 73 GHz is about
* 0.5 + j7 ohm: a low resistance behind the base manifold's H-tree.
* Two low-pass L-sections (shunt C0, series L0; shunt C1, series L1) and a
* shunt C1B lift it towards 50 ohm; the DC block CDC sits at the core side,
* where it also cancels the H-tree's excess series reactance. The sizes
* came from one search over the extracted core's S-parameters at the five
* corners at once: the least gain over 71-76 GHz at slow_hot, flatness
* <= 1.5 dB and mu >= 1.03 from 1 to 200 GHz at every corner.
* Stabiliser (design review R4): the ballast's Rb parallel Cb damps nothing
* above 100 MHz. A series trap LST-CST with RST from the manifold to
* ground, resonant at 5.2 GHz, loads the manifold from 1 to 30 GHz; at
* 73 GHz its 180 ohm of reactance costs little.
.subckt match_in in out vss
* first section: shunt 44 fF, series 28 pH
xc0 in vss cap_cmim w=5.4e-6 l=5.4e-6 m=1
xl0 in n1 coil l=28p
* second section: shunt 106 fF, series 34 pH
xc1 n1 vss cap_cmim w=8.4e-6 l=8.4e-6 m=1
xl1 n1 n2 coil l=34p
* shunt 0.72 pF
xc1b n2 vss cap_cmim w=21.8e-6 l=21.8e-6 m=1
* DC block at the manifold, 0.49 pF: -j4.4 ohm at 73 GHz
xcdc n2 out cap_cmim w=18.1e-6 l=18.1e-6 m=1
* stabiliser: 1.4 ohm (rsil 10u/0.7u) + 400 pH + 2.33 pF to ground
xrst out st1 vss rsil w=10e-6 l=0.7e-6 b=0 m=1
xlst st1 st2 coil l=400p
xcst st2 vss cap_cmim w=39.4e-6 l=39.4e-6 m=1
.ends match_in
