* pa_seg_ladder: one segment, finger by finger
*
* pa_cell as cells/pa_cell.sch draws it (ten power fingers and the
* replica's two at positions 3 and 8, each a CE and a CB npn13G2 with Rb
* rhigh and Cb cap_cmim at the CE base), its fingers on ladders of the
* drawn manifolds between finger taps instead of one node a manifold. The
* ports are pa_cell's and sit where its pins are drawn: the tap between
* fingers 5 and 6 (x = 46.8 um), so it takes pa_cell's place in pa_core.
*
* Geometry (layout/pa_core.tcl): finger f at x = 7.2 (f + 1) um. Sections
* between power taps are 7.2 um, 14.4 um across a replica, 3.6 um from
* fingers 5 and 6 to the tap; vcb reaches CDCB at x = -2.5 um, 9.7 um
* left of finger 0.
*   manifold  layer            width   over Metal1   Z0      L'           R'
*   cout      TopMetal1        8.0 um  7.31 um       121 ohm 0.404 pH/um  2.25 mohm/um
*   vcb       Metal3           1.4 um  2.44 um       159 ohm 0.529 pH/um  62.9 mohm/um
*   brf       Metal3 + Metal4  2.4 um  2.44 um       128 ohm 0.425 pH/um  18.3 mohm/um
* L' = Z0/c0 with the air Z0 of a microstrip (Pozar, Microwave Engineering,
* section 3.8), W/h from the kit's typical layer stack (sg13g2_typ.itf:
* Metal1's top to the line's bottom). Sheet resistance from the same stack:
* 18 mohm/sq TopMetal1, 88 mohm/sq Metal3 and Metal4 (the two in parallel
* for brf). The formula takes a plane under each line and no thickness,
* as the drawn Metal1 plane under the segment gives; lsc scales every
* manifold inductance for a sweep.
*
* Capacitance: the C-only extraction's with the ground plane, node by
* node, spread evenly over the fingers that share the node: each base
* 6.37 fF to vss, each midpoint 1.61 fF to vss, 0.55 fF to vcb and 0.30 fF
* to cout (the couplings as before the plane); each power tap of brf
* 4.61 fF, of cout 2.67 fF, of vcb 3.12 fF to vss; the lines that
* carry DC only as one node each. Left out: the bases' couplings to each
* other, to brep and to floating fill (under 7 fF each kind, the segment
* over), and the midpoints' to vcbr (2.1 fF).
* Emitters on vss, as in pa_cell: pa_core's lemit stands for the return.
.subckt pa_seg_ladder brf brep vcb vcbr cout crep vss lsc=1
* per unit length (um)
.param lco=0.404p rco=2.25m lvb=0.529p rvb=62.9m lbm=0.425p rbm=18.3m

* ---- fingers: CE below, CB above, Rb and Cb at the CE base ----
* power finger 0 (outer, at the CDCB end)
XRBP0 bm0 b0 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP0 bm0 b0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP0 x0 b0 vss vss npn13G2 Nx=1
XQCP0 co0 vb0 x0 vss npn13G2 Nx=1
XRBP1 bm1 b1 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP1 bm1 b1 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP1 x1 b1 vss vss npn13G2 Nx=1
XQCP1 co1 vb1 x1 vss npn13G2 Nx=1
XRBP2 bm2 b2 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP2 bm2 b2 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP2 x2 b2 vss vss npn13G2 Nx=1
XQCP2 co2 vb2 x2 vss npn13G2 Nx=1
* replica finger 3 on brep, vcbr, crep
XRBR3 brep b3 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBR3 brep b3 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQER3 x3 b3 vss vss npn13G2 Nx=1
XQCR3 crep vcbr x3 vss npn13G2 Nx=1
XRBP4 bm4 b4 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP4 bm4 b4 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP4 x4 b4 vss vss npn13G2 Nx=1
XQCP4 co4 vb4 x4 vss npn13G2 Nx=1
* power finger 5 (centre, left of the tap)
XRBP5 bm5 b5 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP5 bm5 b5 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP5 x5 b5 vss vss npn13G2 Nx=1
XQCP5 co5 vb5 x5 vss npn13G2 Nx=1
* power finger 6 (centre, right of the tap)
XRBP6 bm6 b6 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP6 bm6 b6 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP6 x6 b6 vss vss npn13G2 Nx=1
XQCP6 co6 vb6 x6 vss npn13G2 Nx=1
XRBP7 bm7 b7 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP7 bm7 b7 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP7 x7 b7 vss vss npn13G2 Nx=1
XQCP7 co7 vb7 x7 vss npn13G2 Nx=1
* replica finger 8
XRBR8 brep b8 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBR8 brep b8 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQER8 x8 b8 vss vss npn13G2 Nx=1
XQCR8 crep vcbr x8 vss npn13G2 Nx=1
XRBP9 bm9 b9 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP9 bm9 b9 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP9 x9 b9 vss vss npn13G2 Nx=1
XQCP9 co9 vb9 x9 vss npn13G2 Nx=1
XRBP10 bm10 b10 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP10 bm10 b10 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP10 x10 b10 vss vss npn13G2 Nx=1
XQCP10 co10 vb10 x10 vss npn13G2 Nx=1
* power finger 11 (outer, at the open end)
XRBP11 bm11 b11 vss rhigh w=0.5e-6 l=68e-6 m=1 b=0
XCBP11 bm11 b11 cap_cmim w=11.5e-6 l=11.5e-6 m=1
XQEP11 x11 b11 vss vss npn13G2 Nx=1
XQCP11 co11 vb11 x11 vss npn13G2 Nx=1

* ---- collector manifold cout: TopMetal1, 8 um ----
lco0 co0 nco0 {lco*7.2*lsc}
rco0 nco0 co1 {rco*7.2}
lco1 co1 nco1 {lco*7.2*lsc}
rco1 nco1 co2 {rco*7.2}
* across replica 3
lco2 co2 nco2 {lco*14.4*lsc}
rco2 nco2 co4 {rco*14.4}
lco4 co4 nco4 {lco*7.2*lsc}
rco4 nco4 co5 {rco*7.2}
* fingers 5 and 6 to the tap
lco5 co5 nco5 {lco*3.6*lsc}
rco5 nco5 cout {rco*3.6}
lco6 cout nco6 {lco*3.6*lsc}
rco6 nco6 co6 {rco*3.6}
lco7 co6 nco7 {lco*7.2*lsc}
rco7 nco7 co7 {rco*7.2}
* across replica 8
lco8 co7 nco8 {lco*14.4*lsc}
rco8 nco8 co9 {rco*14.4}
lco9 co9 nco9 {lco*7.2*lsc}
rco9 nco9 co10 {rco*7.2}
lco10 co10 nco10 {lco*7.2*lsc}
rco10 nco10 co11 {rco*7.2}

* ---- CB rail vcb: Metal3, 1.4 um; CDCB at its left end ----
lvbl vl nvbl {lvb*9.7*lsc}
rvbl nvbl vb0 {rvb*9.7}
lvb0 vb0 nvb0 {lvb*7.2*lsc}
rvb0 nvb0 vb1 {rvb*7.2}
lvb1 vb1 nvb1 {lvb*7.2*lsc}
rvb1 nvb1 vb2 {rvb*7.2}
lvb2 vb2 nvb2 {lvb*14.4*lsc}
rvb2 nvb2 vb4 {rvb*14.4}
lvb4 vb4 nvb4 {lvb*7.2*lsc}
rvb4 nvb4 vb5 {rvb*7.2}
lvb5 vb5 nvb5 {lvb*3.6*lsc}
rvb5 nvb5 vcb {rvb*3.6}
lvb6 vcb nvb6 {lvb*3.6*lsc}
rvb6 nvb6 vb6 {rvb*3.6}
lvb7 vb6 nvb7 {lvb*7.2*lsc}
rvb7 nvb7 vb7 {rvb*7.2}
lvb8 vb7 nvb8 {lvb*14.4*lsc}
rvb8 nvb8 vb9 {rvb*14.4}
lvb9 vb9 nvb9 {lvb*7.2*lsc}
rvb9 nvb9 vb10 {rvb*7.2}
lvb10 vb10 nvb10 {lvb*7.2*lsc}
rvb10 nvb10 vb11 {rvb*7.2}

* ---- base manifold brf: Metal3 and Metal4 in parallel, 2.4 um ----
lbm0 bm0 nbm0 {lbm*7.2*lsc}
rbm0 nbm0 bm1 {rbm*7.2}
lbm1 bm1 nbm1 {lbm*7.2*lsc}
rbm1 nbm1 bm2 {rbm*7.2}
lbm2 bm2 nbm2 {lbm*14.4*lsc}
rbm2 nbm2 bm4 {rbm*14.4}
lbm4 bm4 nbm4 {lbm*7.2*lsc}
rbm4 nbm4 bm5 {rbm*7.2}
lbm5 bm5 nbm5 {lbm*3.6*lsc}
rbm5 nbm5 brf {rbm*3.6}
lbm6 brf nbm6 {lbm*3.6*lsc}
rbm6 nbm6 bm6 {rbm*3.6}
lbm7 bm6 nbm7 {lbm*7.2*lsc}
rbm7 nbm7 bm7 {rbm*7.2}
lbm8 bm7 nbm8 {lbm*14.4*lsc}
rbm8 nbm8 bm9 {rbm*14.4}
lbm9 bm9 nbm9 {lbm*7.2*lsc}
rbm9 nbm9 bm10 {rbm*7.2}
lbm10 bm10 nbm10 {lbm*7.2*lsc}
rbm10 nbm10 bm11 {rbm*7.2}

* ---- local CB-rail capacitors and damping (as pa_cell) ----
* CDCB at the rail's left end, CDCR on vcbr
XCDCB vl vss cap_cmim w=18.3e-6 l=18.3e-6 m=1
XCDCR vcbr vss cap_cmim w=8e-6 l=8e-6 m=1
* RDV and CDV at the vcb tap
XRDV vcb dv vss rsil w=4e-6 l=0.6e-6 m=1 b=0
XCDV dv vss cap_cmim w=25.8e-6 l=25.8e-6 m=1

* ---- wiring capacitance of the extraction, spread ----
* bases and midpoints, every finger
.param cbase=6.37f cmid=1.61f cmidv=0.55f cmidc=0.30f
cb0 b0 vss {cbase}
cb1 b1 vss {cbase}
cb2 b2 vss {cbase}
cb3 b3 vss {cbase}
cb4 b4 vss {cbase}
cb5 b5 vss {cbase}
cb6 b6 vss {cbase}
cb7 b7 vss {cbase}
cb8 b8 vss {cbase}
cb9 b9 vss {cbase}
cb10 b10 vss {cbase}
cb11 b11 vss {cbase}
cx0 x0 vss {cmid}
cx1 x1 vss {cmid}
cx2 x2 vss {cmid}
cx3 x3 vss {cmid}
cx4 x4 vss {cmid}
cx5 x5 vss {cmid}
cx6 x6 vss {cmid}
cx7 x7 vss {cmid}
cx8 x8 vss {cmid}
cx9 x9 vss {cmid}
cx10 x10 vss {cmid}
cx11 x11 vss {cmid}
* midpoint to its own CB base and collector taps (replicas' to vcbr, crep)
cxv0 x0 vb0 {cmidv}
cxv1 x1 vb1 {cmidv}
cxv2 x2 vb2 {cmidv}
cxv3 x3 vcbr {cmidv}
cxv4 x4 vb4 {cmidv}
cxv5 x5 vb5 {cmidv}
cxv6 x6 vb6 {cmidv}
cxv7 x7 vb7 {cmidv}
cxv8 x8 vcbr {cmidv}
cxv9 x9 vb9 {cmidv}
cxv10 x10 vb10 {cmidv}
cxv11 x11 vb11 {cmidv}
cxc0 x0 co0 {cmidc}
cxc1 x1 co1 {cmidc}
cxc2 x2 co2 {cmidc}
cxc3 x3 crep {cmidc}
cxc4 x4 co4 {cmidc}
cxc5 x5 co5 {cmidc}
cxc6 x6 co6 {cmidc}
cxc7 x7 co7 {cmidc}
cxc8 x8 crep {cmidc}
cxc9 x9 co9 {cmidc}
cxc10 x10 co10 {cmidc}
cxc11 x11 co11 {cmidc}
* manifold taps to vss, the ten power taps of each
.param cbm=4.61f cco=2.67f cvb=3.12f
cbm0 bm0 vss {cbm}
cbm1 bm1 vss {cbm}
cbm2 bm2 vss {cbm}
cbm4 bm4 vss {cbm}
cbm5 bm5 vss {cbm}
cbm6 bm6 vss {cbm}
cbm7 bm7 vss {cbm}
cbm9 bm9 vss {cbm}
cbm10 bm10 vss {cbm}
cbm11 bm11 vss {cbm}
cco0 co0 vss {cco}
cco1 co1 vss {cco}
cco2 co2 vss {cco}
cco4 co4 vss {cco}
cco5 co5 vss {cco}
cco6 co6 vss {cco}
cco7 co7 vss {cco}
cco9 co9 vss {cco}
cco10 co10 vss {cco}
cco11 co11 vss {cco}
cvb0 vb0 vss {cvb}
cvb1 vb1 vss {cvb}
cvb2 vb2 vss {cvb}
cvb4 vb4 vss {cvb}
cvb5 vb5 vss {cvb}
cvb6 vb6 vss {cvb}
cvb7 vb7 vss {cvb}
cvb9 vb9 vss {cvb}
cvb10 vb10 vss {cvb}
cvb11 vb11 vss {cvb}
* lines that carry DC only, and their couplings, one node each
cbrep brep vss 12.6f
cbrb brep brf 6.44f
cvcbr vcbr vss 10.1f
cvv vcb vcbr 5.03f
ccrep crep vss 3.05f
ccc cout crep 2.28f
cdv dv vss 7.84f
.ends pa_seg_ladder
