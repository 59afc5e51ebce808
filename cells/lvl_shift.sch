v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lvl_shift: VDDL (1.08-1.32 V) logic to VCC (1.9-2.1 V); out follows in, outb is its complement} -600 -760 0 0 0.35 0.35 {}
T {While VDDL is absent, MPd lifts nok with VCC and MN3 holds b low: out low, outb high (the in = 0 state).} -600 -720 0 0 0.25 0.25 {}
T {Static current: only MPd against MNd with VDDL up (<= 0.17 uA at fast_hot). Delay <= 1.7 ns into 100 fF.} -600 -690 0 0 0.25 0.25 {}
C {iopin.sym} -600 -620 0 0 {name=p1 lab=vddl}
C {iopin.sym} -600 -600 0 0 {name=p2 lab=vcc}
C {iopin.sym} -600 -580 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -560 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=outb}
C {iopin.sym} -600 -520 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 1 {name=l7 lab=inb}
C {lab_pin.sym} -420 -400 0 0 {name=l8 lab=in}
C {lab_pin.sym} -380 -430 0 1 {name=l9 lab=vddl}
C {lab_pin.sym} -380 -400 0 1 {name=l10 lab=vddl}
T {MPi/MNi: inverter on the 1.2 V rail only, lv devices; 0.6u/0.3u puts the trip near VDDL/2} -310 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -280 0 0 {name=MNi l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 1 {name=l11 lab=inb}
C {lab_pin.sym} -420 -280 0 0 {name=l12 lab=in}
C {lab_pin.sym} -380 -250 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -380 -280 0 1 {name=l14 lab=vss}
T {} -310 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l18 lab=vss}
T {MN1/MN2: only VDDL (1.08 V) on the gate against a full-VCC PMOS: 10u/0.45u wins about 10:1 at slow_hot; ng=2 halves the drain C} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=b}
C {lab_pin.sym} 380 -100 0 0 {name=l20 lab=inb}
C {lab_pin.sym} 420 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l22 lab=vss}
T {} 490 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l23 lab=a}
C {lab_pin.sym} -20 -300 0 0 {name=l24 lab=b}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 20 -300 0 1 {name=l26 lab=vcc}
T {MP1/MP2: latch pull-ups, 1u/0.4u: weak for MN1/MN2, yet a and b rise within 1 ns into about 15 fF} 90 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l27 lab=b}
C {lab_pin.sym} 380 -300 0 0 {name=l28 lab=a}
C {lab_pin.sym} 420 -330 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 420 -300 0 1 {name=l30 lab=vcc}
T {} 490 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MPd l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=nok}
C {lab_pin.sym} 780 -300 0 0 {name=l32 lab=vddl}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 820 -300 0 1 {name=l34 lab=vcc}
T {MPd: long and narrow; with VDDL up its Vsg is only VCC - VDDL <= 0.82 V: <= 0.17 uA (fast_hot)} 890 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MNd l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l35 lab=nok}
C {lab_pin.sym} 780 -100 0 0 {name=l36 lab=vddl}
C {lab_pin.sym} 820 -70 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l38 lab=vss}
T {MNd: holds nok low while VDDL is up (Vgs = VDDL against the weak MPd)} 890 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l39 lab=b}
C {lab_pin.sym} 780 100 0 0 {name=l40 lab=nok}
C {lab_pin.sym} 820 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l42 lab=vss}
T {MN3: with VDDL absent, Vgs = VCC: forces b low (MP2 1u/0.4u loses), no current once settled} 890 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPo l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l43 lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l44 lab=a}
C {lab_pin.sym} 20 270 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 20 300 0 1 {name=l46 lab=vcc}
T {MPo/MNo, MPob/MNob: drive the MSB steering-switch gate (37 fF + wire; bench 100 fF) under 2 ns} 90 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MNo l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l47 lab=out}
C {lab_pin.sym} -20 420 0 0 {name=l48 lab=a}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l50 lab=vss}
T {} 90 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPob l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 380 300 0 0 {name=l52 lab=b}
C {lab_pin.sym} 420 270 0 1 {name=l53 lab=vcc}
C {lab_pin.sym} 420 300 0 1 {name=l54 lab=vcc}
T {} 490 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 420 0 0 {name=MNob l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l55 lab=outb}
C {lab_pin.sym} 380 420 0 0 {name=l56 lab=b}
C {lab_pin.sym} 420 450 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l58 lab=vss}
T {} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=Cwa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l59 lab=a}
C {lab_pin.sym} 1200 -270 0 1 {name=l60 lab=vss}
T {estimated wire load: latch node a to its output inverter, about 15 um of Metal1/Metal2 at 0.1 fF/um plus vias} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -150 0 0 {name=Cwb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l61 lab=b}
C {lab_pin.sym} 1200 -120 0 1 {name=l62 lab=vss}
T {estimated wire load: latch node b, same route as a} 1260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=Cwi model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l63 lab=inb}
C {lab_pin.sym} 1200 30 0 1 {name=l64 lab=vss}
T {estimated wire load: inb from the VDDL inverter to MN2, about 8 um} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=Cwn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l65 lab=nok}
C {lab_pin.sym} 1200 180 0 1 {name=l66 lab=vss}
T {estimated wire load: nok, about 8 um} 1260 140 0 0 0.2 0.2 {}
