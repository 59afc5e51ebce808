* pa_core: the power core
*
* Four drawn segments (pa_cell) and Qref (pa_ref) in a 2 x 2 block, joined
* by H-trees on the base manifold (brf), the collector manifold (cout) and
* the CB rail (vcb), so that every finger sees the same path (a single row
* of 44 fingers fed from its centre lost 12 dB of MAG: failure notes).
* The straps are those that layout/pa_core.tcl draws and prints; each
* inductance is L' = Z0/c0 with the air Z0 of a microstrip over the Metal1
* ground plane (Pozar, Microwave Engineering, section 3.8), each strap's
* height from Metal1's top to its bottom in the kit's layer stack (Metal5
* 5.48 um, TopMetal1 7.31 um, TopMetal2 14.11 um):
*   tree  layer      centre to pair             pair to segment
*   brf   TopMetal2  10 um x 59.2 um, 28.9 pH   10 um x 62.9 um, 30.7 pH
*   cout  TopMetal1  10 um x 62.9 um, 22.9 pH   10 um x 9.0 um,  3.3 pH
*   vcb   Metal5      6 um x 62.9 um, 25.4 pH    6 um x 21.7 um, 8.8 pH
* The mutual inductance between the trees and the plane's own return are
* left out: no EM run of the block exists.
* L_emit = 0.25 pH a segment: the drawn return's 0.241 pH, which
* layout/pa_core.tcl computes and prints, rounded up. Each power finger's
* emitter goes into the Metal1 plane through its own Metal2 strap, counted
* to the far edge of its via1 array, and the via: 1.62 pH a finger (Grover,
* Inductance Calculations: equal parallel filaments, with a rectangle's
* geometric mean distance for a bar's self-inductance); ten in parallel with
* their mutual inductance. The plane under the segment adds no common path:
* the base and collector currents part at each finger's vias, and the
* segment meets the block's plane over its whole width. Left out: the kit
* cell's own contacts up to its Metal2 emitter, the plane's image under the
* straps (which lowers L), and the plane's paths to under brf and cout,
* which belong to the base and collector loops (no EM solver).
* The replica's lines (brep, its bases; vcbr, its CB rail; crep, its
* collectors) carry DC only and join the four segments directly.
* Ports: brf (manifold centre), brep (replica bases), vcb (CB rail centre),
* vcbr (replica CB rail), cout (collector manifold centre), crep (replica
* collectors), qb qc (Qref), vss.
.subckt pa_core brf brep vcb vcbr cout crep qb qc vss
.param lb1t=28.9p lb2t=30.7p lc1t=22.9p lc2t=3.3p lv1t=25.4p lv2t=8.8p lemit=0.25p
* base manifold
lb12 brf b12 {lb1t}
lb34 brf b34 {lb1t}
lb1 b12 b1 {lb2t}
lb2 b12 b2 {lb2t}
lb3 b34 b3 {lb2t}
lb4 b34 b4 {lb2t}
* collector manifold
lc12 cout c12 {lc1t}
lc34 cout c34 {lc1t}
lc1 c12 c1 {lc2t}
lc2 c12 c2 {lc2t}
lc3 c34 c3 {lc2t}
lc4 c34 c4 {lc2t}
* CB rail
lv12 vcb v12 {lv1t}
lv34 vcb v34 {lv1t}
lv1 v12 v1 {lv2t}
lv2 v12 v2 {lv2t}
lv3 v34 v3 {lv2t}
lv4 v34 v4 {lv2t}
* odd-mode resistors between the pairs' collector taps (segment 1 beside
* 3, 2 beside 4), each on a 100 um strap (40 pH at 0.4 pH/um): under
* +4 dBm the pairs rang against each other at 36 GHz on the base and
* collector trees (half the carrier, a parametric mode that never reaches
* RFOUT). In the even mode no current flows in them. The same resistors
* between the base taps started a 108 GHz mode at fast_cold (failure notes)
xrcr13 c1 nc13 vss rsil w=4e-6 l=4.4e-6 b=0 m=1
lcr13 nc13 c3 40p
xrcr24 c2 nc24 vss rsil w=4e-6 l=4.4e-6 b=0 m=1
lcr24 nc24 c4 40p
* odd-mode resistor between the base tree's pair nodes (b12, b34): a strap
* beside the centre column, 4 um of TopMetal2 over 106.4 um (71.2 pH), its
* rsil at the upper end. Under +11 dBm the pairs 1-2 and 3-4 broke into a
* half-carrier mode (36.5 GHz) on the base tree each time the CB devices
* saturated, and shut the cell down; the collector straps above do not reach
* it. In the even mode both ends move together and it carries nothing
* (failure notes)
.param lbpt=71.2p
lbp b12 nbp {lbpt}
xrbp nbp b34 vss rsil w=4e-6 l=4.4e-6 b=0 m=1
* each segment's emitter return
le1 e1 vss {lemit}
le2 e2 vss {lemit}
le3 e3 vss {lemit}
le4 e4 vss {lemit}
* segments and Qref
xs1 b1 brep v1 vcbr c1 crep e1 pa_cell
xs2 b2 brep v2 vcbr c2 crep e2 pa_cell
xs3 b3 brep v3 vcbr c3 crep e3 pa_cell
xs4 b4 brep v4 vcbr c4 crep e4 pa_cell
xref qb qc vss pa_ref
.ends pa_core
