* pa_core: the drawn core's four segments and Qref, joined by the estimated
* manifold inductances (hand-written level above the leaves pa_cell, pa_ref).
* Second review, case 1: a 44-finger row cannot share one ideal base and one
* ideal collector node. One row of 44 fingers at a 5 um pitch would be about
* 230 um long, and from a centre feed its outer fingers would sit 36 pH
* further out than its inner ones. Run as a row (feed to inner segment 12 pH,
* inner to outer 24 pH), the core's MAG at 73 GHz fell from 19 to 7 dB and
* its K rose to 11.7 (runs recorded in the failure notes). So the core is four
* segments of 12 fingers (10 power and two replica, about 70 um each) in a
* 2 x 2 block, each segment reached from the centre by the same path, an
* H-tree on each manifold:
*   LT1 = 35 um * 0.4 pH/um = 14 pH, centre to each pair of segments;
*   LT2 = 25 um * 0.4 pH/um = 10 pH, pair to each segment's centre tap;
*   0.4 pH/um: a 10 um wide line 3-5 um over the ground plane (TopMetal1
*   over Metal1).
* Every finger then sees the same drive; the tree's series inductance joins
* the matching networks. The same tree carries the base manifold (brf), the
* collector manifold (cout) and the CB base rail (vcb). Qref (pa_ref) sits at
* the centre of the block.
* L_emit = 1 pH a segment (0.25 pH for the core): each finger's emitter sits
*   on the Metal1 ground plane through its own contact stack, about 10 pH a
*   finger (a 4 um stack at 2.5 pH/um), 11 in parallel. With 5 pH a segment
*   the core's MSG fell from 19 to 11 dB, so the finger's ground is the
*   layout's first care; an estimate to be replaced by an EM run of the
*   drawn core.
* The replica's lines (brep, its bases; vcbr, its CB rail; crep, its
* collectors) carry DC only and join the four segments directly.
* Ports: brf (manifold centre), brep (replica bases), vcb (CB base rail
* centre), vcbr (replica CB rail), cout (collector manifold centre), crep
* (replica collectors), qb qc (Qref), vss.
.subckt pa_core brf brep vcb vcbr cout crep qb qc vss
.param lt1=14p lt2=10p lemit=1p
* base manifold
lb12 brf b12 {lt1}
lb34 brf b34 {lt1}
lb1 b12 b1 {lt2}
lb2 b12 b2 {lt2}
lb3 b34 b3 {lt2}
lb4 b34 b4 {lt2}
* collector manifold
lc12 cout c12 {lt1}
lc34 cout c34 {lt1}
lc1 c12 c1 {lt2}
lc2 c12 c2 {lt2}
lc3 c34 c3 {lt2}
lc4 c34 c4 {lt2}
* CB base rail
lv12 vcb v12 {lt1}
lv34 vcb v34 {lt1}
lv1 v12 v1 {lt2}
lv2 v12 v2 {lt2}
lv3 v34 v3 {lt2}
lv4 v34 v4 {lt2}
* each segment's emitter return (L_emit)
le1 e1 vss {lemit}
le2 e2 vss {lemit}
le3 e3 vss {lemit}
le4 e4 vss {lemit}
xs1 b1 brep v1 vcbr c1 crep e1 pa_cell
xs2 b2 brep v2 vcbr c2 crep e2 pa_cell
xs3 b3 brep v3 vcbr c3 crep e3 pa_cell
xs4 b4 brep v4 vcbr c4 crep e4 pa_cell
xref qb qc vss pa_ref
.ends pa_core
