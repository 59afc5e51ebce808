v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pa_cell: one segment, 10 power and 2 replica fingers} -200 -620 0 0 0.35 0.35 {}
T {Finger: CE npn13G2 Nx=1 at 0.6 mA (fT about 300 GHz; class-A peak 1.2 mA, half of ikf) under a CB npn13G2 Nx=1.
Base ballast: Rb (rhigh) from the manifold, parallel Cb (cap_cmim). One instance a device, never m=:
each finger draws its own area mismatch.} -200 -570 0 0 0.25 0.25 {}
T {Rb rhigh 0.5u/68u (about 220 kohm): x = IB*Rb/Vt >= 2.5 at fast_cold, where beta is highest (about 2000). rhigh, not rppd: the same
resistance in a sixth of the area, so a sixth of the substrate capacitance at the base; rppd's 15 fF a base cost 6.8 dB of the core's MAG at slow_hot} -200 -470 0 0 0.22 0.22 {}
T {Cb 11.5 x 11.5 um (200 fF): 11 ohm at 73 GHz against the finger's 20 fF; Rb-Cb corner 4 MHz} -200 -445 0 0 0.22 0.22 {}
T {Replica fingers at positions 3 and 8 of 0..11, symmetric about the segment's centre: bases on brep, CB bases on vcbr, collectors on crep} -200 -395 0 0 0.22 0.22 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=brf}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=brep}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vcb}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vcbr}
C {iopin.sym} -300 -220 0 0 {name=p4 lab=cout}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=crep}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} -100 -200 0 0 {name=RBP0 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 lab=brf}
C {lab_pin.sym} -100 -170 0 0 {name=l2 lab=b0}
C {lab_pin.sym} -40 -230 0 0 {name=l4 lab=brf}
C {sg13g2_pr/cap_cmim.sym} -40 -200 0 0 {name=CBP0 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -170 0 0 {name=l6 lab=b0}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QEP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=b0}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QCP0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=cout}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=vcb}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=x0}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rhigh.sym} 100 -200 0 0 {name=RBP1 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l15 lab=brf}
C {lab_pin.sym} 100 -170 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 160 -230 0 0 {name=l18 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 0 {name=CBP1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -170 0 0 {name=l20 lab=b1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QEP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=QCP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -130 0 1 {name=l25 lab=cout}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=vcb}
C {lab_pin.sym} 220 -70 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 220 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} 300 -200 0 0 {name=RBP2 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l29 lab=brf}
C {lab_pin.sym} 300 -170 0 0 {name=l30 lab=b2}
C {lab_pin.sym} 360 -230 0 0 {name=l32 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 360 -200 0 0 {name=CBP2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -170 0 0 {name=l34 lab=b2}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QEP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 380 0 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=QCP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -130 0 1 {name=l39 lab=cout}
C {lab_pin.sym} 380 -100 0 0 {name=l40 lab=vcb}
C {lab_pin.sym} 420 -70 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 420 -100 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 500 -200 0 0 {name=RBR3 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l43 lab=brep}
C {lab_pin.sym} 500 -170 0 0 {name=l44 lab=b3}
C {lab_pin.sym} 560 -230 0 0 {name=l46 lab=brep}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=CBR3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -170 0 0 {name=l48 lab=b3}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QER3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l49 lab=x3}
C {lab_pin.sym} 580 0 0 0 {name=l50 lab=b3}
C {lab_pin.sym} 620 30 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QCR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -130 0 1 {name=l53 lab=crep}
C {lab_pin.sym} 580 -100 0 0 {name=l54 lab=vcbr}
C {lab_pin.sym} 620 -70 0 1 {name=l55 lab=x3}
C {lab_pin.sym} 620 -100 0 1 {name=l56 lab=vss}
T {replica} 570 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -200 0 0 {name=RBP4 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l57 lab=brf}
C {lab_pin.sym} 700 -170 0 0 {name=l58 lab=b4}
C {lab_pin.sym} 760 -230 0 0 {name=l60 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 760 -200 0 0 {name=CBP4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 -170 0 0 {name=l62 lab=b4}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QEP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l63 lab=x4}
C {lab_pin.sym} 780 0 0 0 {name=l64 lab=b4}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=QCP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -130 0 1 {name=l67 lab=cout}
C {lab_pin.sym} 780 -100 0 0 {name=l68 lab=vcb}
C {lab_pin.sym} 820 -70 0 1 {name=l69 lab=x4}
C {lab_pin.sym} 820 -100 0 1 {name=l70 lab=vss}
C {sg13g2_pr/rhigh.sym} 900 -200 0 0 {name=RBP5 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l71 lab=brf}
C {lab_pin.sym} 900 -170 0 0 {name=l72 lab=b5}
C {lab_pin.sym} 960 -230 0 0 {name=l74 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=CBP5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -170 0 0 {name=l76 lab=b5}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QEP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l77 lab=x5}
C {lab_pin.sym} 980 0 0 0 {name=l78 lab=b5}
C {lab_pin.sym} 1020 30 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=QCP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -130 0 1 {name=l81 lab=cout}
C {lab_pin.sym} 980 -100 0 0 {name=l82 lab=vcb}
C {lab_pin.sym} 1020 -70 0 1 {name=l83 lab=x5}
C {lab_pin.sym} 1020 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/rhigh.sym} 1100 -200 0 0 {name=RBP6 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 1100 -230 0 0 {name=l85 lab=brf}
C {lab_pin.sym} 1100 -170 0 0 {name=l86 lab=b6}
C {lab_pin.sym} 1160 -230 0 0 {name=l88 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 1160 -200 0 0 {name=CBP6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -170 0 0 {name=l90 lab=b6}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QEP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l91 lab=x6}
C {lab_pin.sym} 1180 0 0 0 {name=l92 lab=b6}
C {lab_pin.sym} 1220 30 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=QCP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -130 0 1 {name=l95 lab=cout}
C {lab_pin.sym} 1180 -100 0 0 {name=l96 lab=vcb}
C {lab_pin.sym} 1220 -70 0 1 {name=l97 lab=x6}
C {lab_pin.sym} 1220 -100 0 1 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 -200 0 0 {name=RBP7 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l99 lab=brf}
C {lab_pin.sym} 1300 -170 0 0 {name=l100 lab=b7}
C {lab_pin.sym} 1360 -230 0 0 {name=l102 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 1360 -200 0 0 {name=CBP7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -170 0 0 {name=l104 lab=b7}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QEP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l105 lab=x7}
C {lab_pin.sym} 1380 0 0 0 {name=l106 lab=b7}
C {lab_pin.sym} 1420 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -100 0 0 {name=QCP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -130 0 1 {name=l109 lab=cout}
C {lab_pin.sym} 1380 -100 0 0 {name=l110 lab=vcb}
C {lab_pin.sym} 1420 -70 0 1 {name=l111 lab=x7}
C {lab_pin.sym} 1420 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 -200 0 0 {name=RBR8 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l113 lab=brep}
C {lab_pin.sym} 1500 -170 0 0 {name=l114 lab=b8}
C {lab_pin.sym} 1560 -230 0 0 {name=l116 lab=brep}
C {sg13g2_pr/cap_cmim.sym} 1560 -200 0 0 {name=CBR8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -170 0 0 {name=l118 lab=b8}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QER8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l119 lab=x8}
C {lab_pin.sym} 1580 0 0 0 {name=l120 lab=b8}
C {lab_pin.sym} 1620 30 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -100 0 0 {name=QCR8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -130 0 1 {name=l123 lab=crep}
C {lab_pin.sym} 1580 -100 0 0 {name=l124 lab=vcbr}
C {lab_pin.sym} 1620 -70 0 1 {name=l125 lab=x8}
C {lab_pin.sym} 1620 -100 0 1 {name=l126 lab=vss}
T {replica} 1570 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 -200 0 0 {name=RBP9 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l127 lab=brf}
C {lab_pin.sym} 1700 -170 0 0 {name=l128 lab=b9}
C {lab_pin.sym} 1760 -230 0 0 {name=l130 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 1760 -200 0 0 {name=CBP9 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 -170 0 0 {name=l132 lab=b9}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QEP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l133 lab=x9}
C {lab_pin.sym} 1780 0 0 0 {name=l134 lab=b9}
C {lab_pin.sym} 1820 30 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=QCP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -130 0 1 {name=l137 lab=cout}
C {lab_pin.sym} 1780 -100 0 0 {name=l138 lab=vcb}
C {lab_pin.sym} 1820 -70 0 1 {name=l139 lab=x9}
C {lab_pin.sym} 1820 -100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 -200 0 0 {name=RBP10 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l141 lab=brf}
C {lab_pin.sym} 1900 -170 0 0 {name=l142 lab=b10}
C {lab_pin.sym} 1960 -230 0 0 {name=l144 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 1960 -200 0 0 {name=CBP10 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -170 0 0 {name=l146 lab=b10}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QEP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l147 lab=x10}
C {lab_pin.sym} 1980 0 0 0 {name=l148 lab=b10}
C {lab_pin.sym} 2020 30 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -100 0 0 {name=QCP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -130 0 1 {name=l151 lab=cout}
C {lab_pin.sym} 1980 -100 0 0 {name=l152 lab=vcb}
C {lab_pin.sym} 2020 -70 0 1 {name=l153 lab=x10}
C {lab_pin.sym} 2020 -100 0 1 {name=l154 lab=vss}
C {sg13g2_pr/rhigh.sym} 2100 -200 0 0 {name=RBP11 w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l155 lab=brf}
C {lab_pin.sym} 2100 -170 0 0 {name=l156 lab=b11}
C {lab_pin.sym} 2160 -230 0 0 {name=l158 lab=brf}
C {sg13g2_pr/cap_cmim.sym} 2160 -200 0 0 {name=CBP11 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 -170 0 0 {name=l160 lab=b11}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QEP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -30 0 1 {name=l161 lab=x11}
C {lab_pin.sym} 2180 0 0 0 {name=l162 lab=b11}
C {lab_pin.sym} 2220 30 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -100 0 0 {name=QCP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -130 0 1 {name=l165 lab=cout}
C {lab_pin.sym} 2180 -100 0 0 {name=l166 lab=vcb}
C {lab_pin.sym} 2220 -70 0 1 {name=l167 lab=x11}
C {lab_pin.sym} 2220 -100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=CDCB model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l169 lab=vcb}
C {lab_pin.sym} -100 230 0 0 {name=l170 lab=vss}
T {CDCB 0.5 pF: local AC ground of the CB bases, -j4.4 ohm at 73 GHz; keeps the CB base capacitive (the cascode's output resistance was -4 ohm without it)} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 320 0 0 {name=CDCR model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 290 0 0 {name=l171 lab=vcbr}
C {lab_pin.sym} -100 350 0 0 {name=l172 lab=vss}
C {sg13g2_pr/rsil.sym} 200 200 0 0 {name=RDV w=4e-6 l=0.6e-6 b=0 model=rsil body=vss spiceprefix=X m=1}
C {lab_pin.sym} 200 170 0 0 {name=l901 lab=vcb}
C {lab_pin.sym} 200 230 0 0 {name=l902 lab=dv}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CDV model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l903 lab=dv}
C {lab_pin.sym} 300 230 0 0 {name=l904 lab=vss}
T {RDV rsil 4u/0.6u (3.3 ohm) + CDV 1 pF: damping of the CB rail beside CDCB. Without it the two segment pairs ring
against each other at 35 GHz on the CB rail's H-tree (an odd mode that never reaches RFOUT) and grow from a kick} 360 200 0 0 0.2 0.2 {}
T {CDCR 0.1 pF: local AC ground of the replica's CB bases (2 fingers)} -60 320 0 0 0.2 0.2 {}
T {wire loads: none drawn here; the layout's extraction (build/extracted/pa_cell.spice) carries them} 2600 -240 0 0 0.2 0.2 {}
