* match_in: input matching network, 50 ohm to the core's base manifold
* (hand-written lumped model; coils from coil.spice, capacitors the kit's
* cap_cmim at 1.5 fF/um^2, +-10 % at the wcs/bcs corners).
* The core's input at 73 GHz is about 3 + j3 ohm (the core's S-parameters at
* the five corners). Two L-sections (shunt C1, series L1; shunt C1B, series
* L1B) lift it to 50 ohm with a loaded Q near 2.5 a section, so that the
* cap_cmim corners (+-10 %) move the band by less than its width; CDC blocks
* the manifold's DC bias from the pad. The sizes came from one search over
* the core's S-parameters at all five corners at once (least gain over
* 71-76 GHz, flatness, and mu from 1 to 200 GHz), rounded to the grid.
* Stabiliser (design review R4): the ballast's Rb parallel Cb damps nothing
* above 100 MHz, and the core alone has mu < 0 near 30 GHz. A series trap
* LST-CST with RST from the manifold to ground, resonant at 5 GHz, loads the
* manifold with about 2-20 ohm of loss from 1 to 30 GHz; at 73 GHz its
* 180 ohm of reactance beside a 3 ohm input costs little.
.subckt match_in in out vss
* DC block, 3.0 pF: -j0.7 ohm at 73 GHz
xcdc in n1 cap_cmim w=44.7e-6 l=44.7e-6 m=1
* first section: shunt 0.147 pF, series 6.3 pH
xc1 n1 vss cap_cmim w=9.9e-6 l=9.9e-6 m=1
xl1 n1 n2 coil l=6.3p
* second section: shunt 0.208 pF, series 3 pH (with the core's H-tree,
* 15 pH to each segment)
xc1b n2 vss cap_cmim w=11.8e-6 l=11.8e-6 m=1
xl1b n2 out coil l=3p
* stabiliser: 1.4 ohm (rsil 10u/0.7u) + 400 pH + 2.33 pF to ground, series resonance 5.2 GHz
xrst out st1 vss rsil w=10e-6 l=0.7e-6 b=0 m=1
xlst st1 st2 coil l=400p
xcst st2 vss cap_cmim w=39.4e-6 l=39.4e-6 m=1
.ends match_in
