* match_in: input matching network, 50 ohm to the core's base manifold
* (hand-written lumped model; coils from coil.spice, capacitors the kit's
* cap_cmim at 1.5 fF/um^2).
* The core's input at 73 GHz is about 3 + j3 ohm (run core_sp at tt): an
* L-section (shunt C1 at the 50 ohm side, series L1) lifts it to 50 ohm, and
* CDC blocks the manifold's DC bias from the pad. Sizes from a search over the
* core's S-parameters at tt (gain, 71-76 GHz flatness and mu from 1 to
* 200 GHz), then rounded to the kit's grid.
* Stabiliser (design review R4): the ballast's Rb parallel Cb damps nothing
* above 100 MHz, so a series trap LST-CST-RST from the manifold to ground
* resonates at 29 GHz, where the cascode's K is least, and loads the manifold
* with the coil's loss and RST from about 10 to 45 GHz; at 73 GHz it is a
* 30 ohm reactance beside a 3 ohm input.
.subckt match_in in out vss
* DC block, 3 pF: -j0.7 ohm at 73 GHz
xcdc in n1 cap_cmim w=44.7e-6 l=44.7e-6 m=1
* shunt C at the 50 ohm side, 0.29 pF
xc1 n1 vss cap_cmim w=13.9e-6 l=13.9e-6 m=1
* series coil, 9.3 pH (with the core's H-tree, 16 pH to the fingers)
xl1 n1 out coil l=9.3p
* stabiliser: 2 ohm + 105 pH + 0.28 pF to ground, series resonance 29 GHz
rst out st1 2
xlst st1 st2 coil l=105p
xcst st2 vss cap_cmim w=13.7e-6 l=13.7e-6 m=1
.ends match_in
