v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cb_bias: the two common-base rail regulators. vcb (the power fingers' CB bases) is regulated while EN is high,
vcbr (the replica's) while SEARCH is high; each is pulled to vss while off. Each rail is regulated after its switch:
its PMOS source is switched at the gate and its output pulled low, so the loop always senses the rail itself.
VCB = 0.78 VCC (1.48-1.64 V): the CE device keeps Vce = VCB - Vbe >= 0.55 V. Push-pull: the PMOS sources the CB
bases' current (IC/beta, 12-89 uA on vcb) and the surge at EN; the NMOS sinks >= 0.1 mA at every corner, so the rail
holds when avalanche under drive reverses the base current (design review R8). Miller compensation with a nulling
resistor: the PMOS stage's pole gm_p/CL (CL about 17 pF on vcb) stays above the crossover.
While off, each PMOS gate is held at gq, one PMOS Vgs below VCC, so that at enable the rail rises at once
and the error amplifier slews it at Itail/CM without a delay or an overshoot.} -600 -900 0 0 0.25 0.25 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=vcc}
C {iopin.sym} -600 -580 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=search}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vcb}
C {iopin.sym} -600 -520 0 0 {name=p4 lab=vcbr}
C {iopin.sym} -600 -500 0 0 {name=p5 lab=vss}
T {Shared reference and bias} -600 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -500 -360 0 0 {name=RA w=0.5e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -390 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -500 -330 0 0 {name=l2 lab=vref}
C {sg13g2_pr/rppd.sym} -500 -240 0 0 {name=RB w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -270 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -500 -210 0 0 {name=l4 lab=vss}
T {RA 17 k / RB 61 k: vref = 0.78 VCC at 25 uA} -470 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -360 0 0 {name=RBIAS w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -390 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -200 -330 0 0 {name=l6 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -240 0 0 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l7 lab=nb}
C {lab_pin.sym} -180 -210 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -220 -240 0 0 {name=l9 lab=nb}
C {lab_pin.sym} -180 -240 0 1 {name=l10 lab=vss}
T {RBIAS 71 k into MB 2/2: nb, 10-16 uA a unit over the corners} -170 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=MQ l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l11 lab=gq}
C {lab_pin.sym} 220 -390 0 1 {name=l12 lab=vcc}
C {lab_pin.sym} 180 -360 0 0 {name=l13 lab=gq}
C {lab_pin.sym} 220 -360 0 1 {name=l14 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -240 0 0 {name=MQN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=gq}
C {lab_pin.sym} 220 -210 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 -240 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 220 -240 0 1 {name=l18 lab=vss}
T {MQ 40/0.5 at one unit: gq, the off-state gate level; MP then leaks 5 units, MPR 1, into its pull-down} 250 -360 0 0 0.2 0.2 {}
T {vcb regulator (EN): 40 power fingers, CG + RD-CD here, 4 x 0.5 pF at the segments behind L_cbb and the H-tree} -600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 240 0 0 {name=MT l=2u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 210 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -380 270 0 1 {name=l20 lab=ts}
C {lab_pin.sym} -420 240 0 0 {name=l21 lab=nb}
C {lab_pin.sym} -380 240 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 360 0 0 {name=MTS l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 1 {name=l23 lab=ts}
C {lab_pin.sym} -380 390 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -420 360 0 0 {name=l25 lab=en}
C {lab_pin.sym} -380 360 0 1 {name=l26 lab=vss}
T {MT 12 units (180 uA at tt): the rail slews at about 40 mV/ns and passes 1.2 V within 45 ns of EN. MTS: the amplifier's enable} -600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 120 0 0 {name=RS1 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 90 0 0 {name=l27 lab=tail}
C {lab_pin.sym} -450 150 0 0 {name=l28 lab=s1}
C {sg13g2_pr/rppd.sym} -350 120 0 0 {name=RS2 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 90 0 0 {name=l29 lab=tail}
C {lab_pin.sym} -350 150 0 0 {name=l30 lab=s2}
T {RS1/RS2 1.6 k: degeneration, so that the crossover stays below MP's pole gm_p/CL} -600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 40 0 0 {name=MA1 l=1u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l31 lab=g}
C {lab_pin.sym} -180 70 0 1 {name=l32 lab=s1}
C {lab_pin.sym} -220 40 0 0 {name=l33 lab=vref}
C {lab_pin.sym} -180 40 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MA2 l=1u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l35 lab=dd}
C {lab_pin.sym} 20 70 0 1 {name=l36 lab=s2}
C {lab_pin.sym} -20 40 0 0 {name=l37 lab=vcb}
C {lab_pin.sym} 20 40 0 1 {name=l38 lab=vss}
T {MA1/MA2 30/1: error pair, wide for a small Vgs at the full tail; MA2 senses the rail itself} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MA3 l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l39 lab=dd}
C {lab_pin.sym} 20 -110 0 1 {name=l40 lab=vcc}
C {lab_pin.sym} -20 -80 0 0 {name=l41 lab=dd}
C {lab_pin.sym} 20 -80 0 1 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -80 0 0 {name=MA4 l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -50 0 1 {name=l43 lab=g}
C {lab_pin.sym} -180 -110 0 1 {name=l44 lab=vcc}
C {lab_pin.sym} -220 -80 0 0 {name=l45 lab=dd}
C {lab_pin.sym} -180 -80 0 1 {name=l46 lab=vcc}
T {MA3/MA4 4 x 4/1: mirror load; the diode on the sense side makes the loop negative} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -80 0 0 {name=MP l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l47 lab=vcb}
C {lab_pin.sym} 320 -110 0 1 {name=l48 lab=vcc}
C {lab_pin.sym} 280 -80 0 0 {name=l49 lab=g}
C {lab_pin.sym} 320 -80 0 1 {name=l50 lab=vcc}
T {MP 200/0.5: 1 mA at EN with 0.42 V across it (slow_cold); wide for gm_p, which sets the second pole} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MN l=2u w=2u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l51 lab=vcb}
C {lab_pin.sym} 320 150 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 280 120 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 320 120 0 1 {name=l54 lab=vss}
T {MN 14 units: standing sink 141-224 uA (>= 0.1 mA at every corner, R8)} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -80 0 0 {name=RZ w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -110 0 0 {name=l55 lab=g}
C {lab_pin.sym} 500 -50 0 0 {name=l56 lab=gz}
C {sg13g2_pr/cap_cmim.sym} 500 40 0 0 {name=CM model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l57 lab=gz}
C {lab_pin.sym} 500 70 0 0 {name=l58 lab=vcb}
T {CM 2.0 pF + RZ 5 k: Miller compensation, crossover 12-22 MHz, phase margin 68-75 deg; RZ puts the zero in the left half-plane} 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MPU l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l59 lab=g}
C {lab_pin.sym} 320 230 0 1 {name=l60 lab=gq}
C {lab_pin.sym} 280 260 0 0 {name=l61 lab=en}
C {lab_pin.sym} 320 260 0 1 {name=l62 lab=gq}
T {MPU 10/0.5: holds g at gq while EN is low, and pulls g back up after EN falls (vcb below 0.1 V within 35 ns); n-well on gq, since on vcc the body effect leaves it off at slow_cold} 340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=MPD l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l63 lab=vcb}
C {lab_pin.sym} 320 410 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 280 380 0 0 {name=l65 lab=search}
C {lab_pin.sym} 320 380 0 1 {name=l66 lab=vss}
T {MPD 20/0.5: pulls vcb to vss while EN is low (SEARCH high), a few mV against MP's leak} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=CG model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 190 0 0 {name=l67 lab=vcb}
C {lab_pin.sym} 700 250 0 0 {name=l68 lab=vss}
T {CG 5.4 pF: the CB bases' AC ground (no series R, R8)} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=RD w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 330 0 0 {name=l69 lab=vcb}
C {lab_pin.sym} 700 390 0 0 {name=l70 lab=nd}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=CD model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l71 lab=nd}
C {lab_pin.sym} 800 390 0 0 {name=l72 lab=vss}
T {RD 50 ohm + CD 9.6 pF: parallel damping branch (R8, R4)} 840 330 0 0 0.2 0.2 {}
T {vcbr regulator (SEARCH): 8 replica fingers, CGR here, 4 x 0.1 pF at the segments} -600 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 880 0 0 {name=MTR l=2u w=2u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 850 0 1 {name=l73 lab=tailr}
C {lab_pin.sym} -380 910 0 1 {name=l74 lab=tsr}
C {lab_pin.sym} -420 880 0 0 {name=l75 lab=nb}
C {lab_pin.sym} -380 880 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1000 0 0 {name=MTSR l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l77 lab=tsr}
C {lab_pin.sym} -380 1030 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -420 1000 0 0 {name=l79 lab=search}
C {lab_pin.sym} -380 1000 0 1 {name=l80 lab=vss}
T {MTR 6 units: slew into the smaller CMR. MTSR: the amplifier's enable} -600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -450 760 0 0 {name=RS1R w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 730 0 0 {name=l81 lab=tailr}
C {lab_pin.sym} -450 790 0 0 {name=l82 lab=s1r}
C {sg13g2_pr/rppd.sym} -350 760 0 0 {name=RS2R w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 730 0 0 {name=l83 lab=tailr}
C {lab_pin.sym} -350 790 0 0 {name=l84 lab=s2r}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 680 0 0 {name=MA1R l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 650 0 1 {name=l85 lab=gr}
C {lab_pin.sym} -180 710 0 1 {name=l86 lab=s1r}
C {lab_pin.sym} -220 680 0 0 {name=l87 lab=vref}
C {lab_pin.sym} -180 680 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MA2R l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l89 lab=ddr}
C {lab_pin.sym} 20 710 0 1 {name=l90 lab=s2r}
C {lab_pin.sym} -20 680 0 0 {name=l91 lab=vcbr}
C {lab_pin.sym} 20 680 0 1 {name=l92 lab=vss}
T {MA1R/MA2R 10/1 with RS1R/RS2R 1.6 k: error pair; MA2R senses the rail itself} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MA3R l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l93 lab=ddr}
C {lab_pin.sym} 20 530 0 1 {name=l94 lab=vcc}
C {lab_pin.sym} -20 560 0 0 {name=l95 lab=ddr}
C {lab_pin.sym} 20 560 0 1 {name=l96 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 560 0 0 {name=MA4R l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 590 0 1 {name=l97 lab=gr}
C {lab_pin.sym} -180 530 0 1 {name=l98 lab=vcc}
C {lab_pin.sym} -220 560 0 0 {name=l99 lab=ddr}
C {lab_pin.sym} -180 560 0 1 {name=l100 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 560 0 0 {name=MPR l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l101 lab=vcbr}
C {lab_pin.sym} 320 530 0 1 {name=l102 lab=vcc}
C {lab_pin.sym} 280 560 0 0 {name=l103 lab=gr}
C {lab_pin.sym} 320 560 0 1 {name=l104 lab=vcc}
T {MPR 40/0.5: the replica's base current (2-18 uA) and the sink} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=MNR l=2u w=2u ng=1 m=13 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l105 lab=vcbr}
C {lab_pin.sym} 320 790 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 280 760 0 0 {name=l107 lab=nb}
C {lab_pin.sym} 320 760 0 1 {name=l108 lab=vss}
T {MNR 13 units: standing sink 131-208 uA (>= 0.1 mA, R8)} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 560 0 0 {name=RZR w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 530 0 0 {name=l109 lab=gr}
C {lab_pin.sym} 500 590 0 0 {name=l110 lab=gzr}
C {sg13g2_pr/cap_cmim.sym} 500 680 0 0 {name=CMR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 650 0 0 {name=l111 lab=gzr}
C {lab_pin.sym} 500 710 0 0 {name=l112 lab=vcbr}
T {CMR 0.5 pF + RZR 2 k: Miller compensation, crossover 29-56 MHz, phase margin 58-63 deg} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MPUR l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l113 lab=gr}
C {lab_pin.sym} 320 870 0 1 {name=l114 lab=gq}
C {lab_pin.sym} 280 900 0 0 {name=l115 lab=search}
C {lab_pin.sym} 320 900 0 1 {name=l116 lab=gq}
T {MPUR 10/0.5: holds gr at gq while SEARCH is low; n-well on gq} 340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1020 0 0 {name=MPDR l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l117 lab=vcbr}
C {lab_pin.sym} 320 1050 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 280 1020 0 0 {name=l119 lab=en}
C {lab_pin.sym} 320 1020 0 1 {name=l120 lab=vss}
T {MPDR 4/0.5: pulls vcbr to vss while EN is high} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 860 0 0 {name=CGR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 830 0 0 {name=l121 lab=vcbr}
C {lab_pin.sym} 700 890 0 0 {name=l122 lab=vss}
T {CGR 1.0 pF: the replica rail's local ground, with the segments' 0.4 pF} 740 830 0 0 0.2 0.2 {}
