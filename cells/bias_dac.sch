v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: I(idac) = 8.333 uA x (56 + code), sourced from VCC; 600.0 uA at the reset code 10000} -700 -900 0 0 0.35 0.35 {}
T {Unit cell: source 3u/0.6u, cascode 6u/0.4u, switch pair 2u/0.4u; 25 uA reference = 3 units, so 1 unit = 1 LSB = 8.333 uA (1.389 % of 600 uA).} -700 -860 0 0 0.25 0.25 {}
T {Offset 56 units: 466.7 uA at code 0, 725.0 uA at code 31. Each bit k is 2^k whole unit cells (m = 2^k); the kit draws mismatch as sigma/sqrt(m), so a bit spreads as 2^k units.} -700 -830 0 0 0.25 0.25 {}
T {Off bits dump to vss: the dump switch then sits at its own Vsg (0.8-1.1 V), close to the on-side level with idac at 0.5-1.0 V,} -700 -800 0 0 0.25 0.25 {}
T {so the cascode drain moves little on a step and the cascode keeps the source at a fixed Vsd: the step settles within a few ns.} -700 -775 0 0 0.25 0.25 {}
T {Switch pairs sit in their own n-well tied to x<k> (no body effect). VDDL feeds only the five level shifters.} -700 -750 0 0 0.25 0.25 {}
C {iopin.sym} -700 -680 0 0 {name=p1 lab=vcc}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=vddl}
C {iopin.sym} -700 -640 0 0 {name=p3 lab=ibias}
C {iopin.sym} -700 -620 0 0 {name=p4 lab=d4}
C {iopin.sym} -700 -600 0 0 {name=p5 lab=d3}
C {iopin.sym} -700 -580 0 0 {name=p6 lab=d2}
C {iopin.sym} -700 -560 0 0 {name=p7 lab=d1}
C {iopin.sym} -700 -540 0 0 {name=p8 lab=d0}
C {iopin.sym} -700 -520 0 0 {name=p9 lab=idac}
C {iopin.sym} -700 -500 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=MSR l=0.6u w=3u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l11 lab=yr}
C {lab_pin.sym} -320 -400 0 0 {name=l12 lab=g}
C {lab_pin.sym} -280 -430 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} -280 -400 0 1 {name=l14 lab=vcc}
T {MSR: 3 unit sources take the 25 uA reference: 1 unit = 8.333 uA. Unit 3u/0.6u = 1.8 um2: sigma(Vt) 3.4 mV, sigma(I) 2.7 %, MSB DNL 0.45 LSB at 3 sigma (monotonic to 6 sigma); the area is what the 25 uA can slew and settle in the cold start (within 0.1 LSB 70 ns after VCC = 1.9 V)} -210 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 0 {name=MCR l=0.4u w=6u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -220 0 1 {name=l15 lab=g}
C {lab_pin.sym} -320 -250 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} -280 -280 0 1 {name=l17 lab=yr}
C {lab_pin.sym} -280 -250 0 1 {name=l18 lab=vcc}
T {MCR: reference cascode, same density as the output cascodes, so yr = y<k>; 6u/0.4u: its line settles through RL in about 10 ns, and W/L 15 keeps the sources at Vsd 0.27-0.29 V (compliance VCC-0.57 V at fast_hot)} -210 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -100 0 0 {name=RL w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 -130 0 1 {name=l19 lab=g}
C {lab_pin.sym} -280 -70 0 1 {name=l20 lab=ibias}
T {RL rppd 0.5u/15u = 7.9 kOhm: 25 uA x RL = 0.2 V below g gives the cascode gate; the sources keep Vsd 0.27-0.29 V (tt, slow_hot, fast_hot)} -220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MSO l=0.6u w=3u ng=1 m=56 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l21 lab=yo}
C {lab_pin.sym} 180 -400 0 0 {name=l22 lab=g}
C {lab_pin.sym} 220 -430 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 220 -400 0 1 {name=l24 lab=vcc}
T {MSO: offset, 56 units = 466.7 uA (0.778 Inom)} 290 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=MCO l=0.4u w=6u ng=1 m=56 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -220 0 1 {name=l25 lab=xo}
C {lab_pin.sym} 180 -250 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 220 -280 0 1 {name=l27 lab=yo}
C {lab_pin.sym} 220 -250 0 1 {name=l28 lab=vcc}
T {MCO: offset cascode, 56 units} 290 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MWO l=0.4u w=2u ng=1 m=56 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l29 lab=idac}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 -130 0 1 {name=l31 lab=xo}
C {lab_pin.sym} 220 -100 0 1 {name=l32 lab=xo}
T {MWO: always-on switch, gate at vss: the offset sees the same drop as the bits} 290 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MS4 l=0.6u w=3u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -370 0 1 {name=l33 lab=y4}
C {lab_pin.sym} 680 -400 0 0 {name=l34 lab=g}
C {lab_pin.sym} 720 -430 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 720 -400 0 1 {name=l36 lab=vcc}
T {MS<k>: bit k = 2^k unit sources} 790 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=MC4 l=0.4u w=6u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 1 {name=l37 lab=x4}
C {lab_pin.sym} 680 -250 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 720 -280 0 1 {name=l39 lab=y4}
C {lab_pin.sym} 720 -250 0 1 {name=l40 lab=vcc}
T {MC<k>: 2^k unit cascodes} 790 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MW4 l=0.4u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l41 lab=idac}
C {lab_pin.sym} 680 -100 0 0 {name=l42 lab=sw4}
C {lab_pin.sym} 720 -130 0 1 {name=l43 lab=x4}
C {lab_pin.sym} 720 -100 0 1 {name=l44 lab=x4}
T {MW<k>: to idac when bit k = 1 (gate = outb); 2u/0.4u a unit: 0.1 V drop at VCC-0.6} 790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 50 0 0 {name=MD4 l=0.4u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 80 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 680 50 0 0 {name=l46 lab=dm4}
C {lab_pin.sym} 720 20 0 1 {name=l47 lab=x4}
C {lab_pin.sym} 720 50 0 1 {name=l48 lab=x4}
T {MD<k>: dump to vss when bit k = 0 (gate = out)} 790 20 0 0 0.2 0.2 {}
C {cells/lvl_shift.sym} 700 350 0 0 {name=XLS4}
C {lab_pin.sym} 620 320 0 0 {name=l49 lab=vddl}
C {lab_pin.sym} 620 340 0 0 {name=l50 lab=vcc}
C {lab_pin.sym} 620 360 0 0 {name=l51 lab=d4}
C {lab_pin.sym} 620 380 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 780 320 0 1 {name=l53 lab=dm4}
C {lab_pin.sym} 780 340 0 1 {name=l54 lab=sw4}
T {XLS<k>: one level shifter a bit; VDDL absent gives out low, outb high: bit off} 620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=Cs4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 1 {name=l55 lab=sw4}
C {lab_pin.sym} 900 -70 0 1 {name=l56 lab=vss}
T {estimated wire load: sw<k>, dm<k> from the shifter across the bit cell, 50-100 um at 0.1 fF/um} 960 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=Cd4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 20 0 1 {name=l57 lab=dm4}
C {lab_pin.sym} 900 80 0 1 {name=l58 lab=vss}
T {} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CX4 model=cap_cmim w=3.6u l=3.6u m=16 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l59 lab=x4}
C {lab_pin.sym} 900 230 0 1 {name=l60 lab=vss}
T {CX<k>: 20 fF a unit (3.6u x 3.6u MIM, m = 2^k) holds the cascode drain while both switches are off for about 1 ns at a step; without it x4 flew to 1.65 V, kicked ibias by 70 mV and code 15->16 was 0.25 LSB off 10 ns after the edge at slow_hot (once the gate lines were cut for the cold start)} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -400 0 0 {name=MS3 l=0.6u w=3u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -370 0 1 {name=l61 lab=y3}
C {lab_pin.sym} 1230 -400 0 0 {name=l62 lab=g}
C {lab_pin.sym} 1270 -430 0 1 {name=l63 lab=vcc}
C {lab_pin.sym} 1270 -400 0 1 {name=l64 lab=vcc}
T {} 1340 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -250 0 0 {name=MC3 l=0.4u w=6u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -220 0 1 {name=l65 lab=x3}
C {lab_pin.sym} 1230 -250 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1270 -280 0 1 {name=l67 lab=y3}
C {lab_pin.sym} 1270 -250 0 1 {name=l68 lab=vcc}
T {} 1340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -100 0 0 {name=MW3 l=0.4u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -70 0 1 {name=l69 lab=idac}
C {lab_pin.sym} 1230 -100 0 0 {name=l70 lab=sw3}
C {lab_pin.sym} 1270 -130 0 1 {name=l71 lab=x3}
C {lab_pin.sym} 1270 -100 0 1 {name=l72 lab=x3}
T {} 1340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 50 0 0 {name=MD3 l=0.4u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 80 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1230 50 0 0 {name=l74 lab=dm3}
C {lab_pin.sym} 1270 20 0 1 {name=l75 lab=x3}
C {lab_pin.sym} 1270 50 0 1 {name=l76 lab=x3}
T {} 1340 20 0 0 0.2 0.2 {}
C {cells/lvl_shift.sym} 1250 350 0 0 {name=XLS3}
C {lab_pin.sym} 1170 320 0 0 {name=l77 lab=vddl}
C {lab_pin.sym} 1170 340 0 0 {name=l78 lab=vcc}
C {lab_pin.sym} 1170 360 0 0 {name=l79 lab=d3}
C {lab_pin.sym} 1170 380 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1330 320 0 1 {name=l81 lab=dm3}
C {lab_pin.sym} 1330 340 0 1 {name=l82 lab=sw3}
T {} 1170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 -100 0 0 {name=Cs3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 -130 0 1 {name=l83 lab=sw3}
C {lab_pin.sym} 1450 -70 0 1 {name=l84 lab=vss}
T {} 1510 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 50 0 0 {name=Cd3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 20 0 1 {name=l85 lab=dm3}
C {lab_pin.sym} 1450 80 0 1 {name=l86 lab=vss}
T {} 1510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 200 0 0 {name=CX3 model=cap_cmim w=3.6u l=3.6u m=8 spiceprefix=X}
C {lab_pin.sym} 1450 170 0 1 {name=l87 lab=x3}
C {lab_pin.sym} 1450 230 0 1 {name=l88 lab=vss}
T {} 1510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MS2 l=0.6u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l89 lab=y2}
C {lab_pin.sym} 1780 -400 0 0 {name=l90 lab=g}
C {lab_pin.sym} 1820 -430 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 1820 -400 0 1 {name=l92 lab=vcc}
T {} 1890 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MC2 l=0.4u w=6u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 1 {name=l93 lab=x2}
C {lab_pin.sym} 1780 -250 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 1820 -280 0 1 {name=l95 lab=y2}
C {lab_pin.sym} 1820 -250 0 1 {name=l96 lab=vcc}
T {} 1890 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MW2 l=0.4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l97 lab=idac}
C {lab_pin.sym} 1780 -100 0 0 {name=l98 lab=sw2}
C {lab_pin.sym} 1820 -130 0 1 {name=l99 lab=x2}
C {lab_pin.sym} 1820 -100 0 1 {name=l100 lab=x2}
T {} 1890 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 50 0 0 {name=MD2 l=0.4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 80 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1780 50 0 0 {name=l102 lab=dm2}
C {lab_pin.sym} 1820 20 0 1 {name=l103 lab=x2}
C {lab_pin.sym} 1820 50 0 1 {name=l104 lab=x2}
T {} 1890 20 0 0 0.2 0.2 {}
C {cells/lvl_shift.sym} 1800 350 0 0 {name=XLS2}
C {lab_pin.sym} 1720 320 0 0 {name=l105 lab=vddl}
C {lab_pin.sym} 1720 340 0 0 {name=l106 lab=vcc}
C {lab_pin.sym} 1720 360 0 0 {name=l107 lab=d2}
C {lab_pin.sym} 1720 380 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1880 320 0 1 {name=l109 lab=dm2}
C {lab_pin.sym} 1880 340 0 1 {name=l110 lab=sw2}
T {} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -100 0 0 {name=Cs2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 1 {name=l111 lab=sw2}
C {lab_pin.sym} 2000 -70 0 1 {name=l112 lab=vss}
T {} 2060 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 50 0 0 {name=Cd2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 20 0 1 {name=l113 lab=dm2}
C {lab_pin.sym} 2000 80 0 1 {name=l114 lab=vss}
T {} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CX2 model=cap_cmim w=3.6u l=3.6u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l115 lab=x2}
C {lab_pin.sym} 2000 230 0 1 {name=l116 lab=vss}
T {} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 -400 0 0 {name=MS1 l=0.6u w=3u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -370 0 1 {name=l117 lab=y1}
C {lab_pin.sym} 2330 -400 0 0 {name=l118 lab=g}
C {lab_pin.sym} 2370 -430 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 2370 -400 0 1 {name=l120 lab=vcc}
T {} 2440 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 -250 0 0 {name=MC1 l=0.4u w=6u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -220 0 1 {name=l121 lab=x1}
C {lab_pin.sym} 2330 -250 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 2370 -280 0 1 {name=l123 lab=y1}
C {lab_pin.sym} 2370 -250 0 1 {name=l124 lab=vcc}
T {} 2440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 -100 0 0 {name=MW1 l=0.4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -70 0 1 {name=l125 lab=idac}
C {lab_pin.sym} 2330 -100 0 0 {name=l126 lab=sw1}
C {lab_pin.sym} 2370 -130 0 1 {name=l127 lab=x1}
C {lab_pin.sym} 2370 -100 0 1 {name=l128 lab=x1}
T {} 2440 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2350 50 0 0 {name=MD1 l=0.4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 80 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2330 50 0 0 {name=l130 lab=dm1}
C {lab_pin.sym} 2370 20 0 1 {name=l131 lab=x1}
C {lab_pin.sym} 2370 50 0 1 {name=l132 lab=x1}
T {} 2440 20 0 0 0.2 0.2 {}
C {cells/lvl_shift.sym} 2350 350 0 0 {name=XLS1}
C {lab_pin.sym} 2270 320 0 0 {name=l133 lab=vddl}
C {lab_pin.sym} 2270 340 0 0 {name=l134 lab=vcc}
C {lab_pin.sym} 2270 360 0 0 {name=l135 lab=d1}
C {lab_pin.sym} 2270 380 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2430 320 0 1 {name=l137 lab=dm1}
C {lab_pin.sym} 2430 340 0 1 {name=l138 lab=sw1}
T {} 2270 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 -100 0 0 {name=Cs1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 -130 0 1 {name=l139 lab=sw1}
C {lab_pin.sym} 2550 -70 0 1 {name=l140 lab=vss}
T {} 2610 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 50 0 0 {name=Cd1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 20 0 1 {name=l141 lab=dm1}
C {lab_pin.sym} 2550 80 0 1 {name=l142 lab=vss}
T {} 2610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 200 0 0 {name=CX1 model=cap_cmim w=3.6u l=3.6u m=2 spiceprefix=X}
C {lab_pin.sym} 2550 170 0 1 {name=l143 lab=x1}
C {lab_pin.sym} 2550 230 0 1 {name=l144 lab=vss}
T {} 2610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -400 0 0 {name=MS0 l=0.6u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 1 {name=l145 lab=y0}
C {lab_pin.sym} 2880 -400 0 0 {name=l146 lab=g}
C {lab_pin.sym} 2920 -430 0 1 {name=l147 lab=vcc}
C {lab_pin.sym} 2920 -400 0 1 {name=l148 lab=vcc}
T {} 2990 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -250 0 0 {name=MC0 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -220 0 1 {name=l149 lab=x0}
C {lab_pin.sym} 2880 -250 0 0 {name=l150 lab=ibias}
C {lab_pin.sym} 2920 -280 0 1 {name=l151 lab=y0}
C {lab_pin.sym} 2920 -250 0 1 {name=l152 lab=vcc}
T {} 2990 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -100 0 0 {name=MW0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -70 0 1 {name=l153 lab=idac}
C {lab_pin.sym} 2880 -100 0 0 {name=l154 lab=sw0}
C {lab_pin.sym} 2920 -130 0 1 {name=l155 lab=x0}
C {lab_pin.sym} 2920 -100 0 1 {name=l156 lab=x0}
T {} 2990 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 50 0 0 {name=MD0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 80 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2880 50 0 0 {name=l158 lab=dm0}
C {lab_pin.sym} 2920 20 0 1 {name=l159 lab=x0}
C {lab_pin.sym} 2920 50 0 1 {name=l160 lab=x0}
T {} 2990 20 0 0 0.2 0.2 {}
C {cells/lvl_shift.sym} 2900 350 0 0 {name=XLS0}
C {lab_pin.sym} 2820 320 0 0 {name=l161 lab=vddl}
C {lab_pin.sym} 2820 340 0 0 {name=l162 lab=vcc}
C {lab_pin.sym} 2820 360 0 0 {name=l163 lab=d0}
C {lab_pin.sym} 2820 380 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2980 320 0 1 {name=l165 lab=dm0}
C {lab_pin.sym} 2980 340 0 1 {name=l166 lab=sw0}
T {} 2820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -100 0 0 {name=Cs0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 1 {name=l167 lab=sw0}
C {lab_pin.sym} 3100 -70 0 1 {name=l168 lab=vss}
T {} 3160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 50 0 0 {name=Cd0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 20 0 1 {name=l169 lab=dm0}
C {lab_pin.sym} 3100 80 0 1 {name=l170 lab=vss}
T {} 3160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 200 0 0 {name=CX0 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 170 0 1 {name=l171 lab=x0}
C {lab_pin.sym} 3100 230 0 1 {name=l172 lab=vss}
T {} 3160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 200 0 0 {name=MDUM l=0.6u w=3u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 230 0 1 {name=l173 lab=vcc}
C {lab_pin.sym} -320 200 0 0 {name=l174 lab=vcc}
C {lab_pin.sym} -280 170 0 1 {name=l175 lab=vcc}
C {lab_pin.sym} -280 200 0 1 {name=l176 lab=vcc}
T {MDUM: 4 dummy unit sources, one at each end of the source rows, all terminals at vcc} -210 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 400 0 0 {name=Cwg model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -300 370 0 1 {name=l177 lab=g}
C {lab_pin.sym} -300 430 0 1 {name=l178 lab=vss}
T {estimated wire load: gate line g along 90 unit sources, about 250 um of Metal2 at 0.12 fF/um} -240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 400 0 0 {name=Cwc model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -100 370 0 1 {name=l179 lab=ibias}
C {lab_pin.sym} -100 430 0 1 {name=l180 lab=vss}
T {estimated wire load: cascode gate line (250 um) plus the ibias route to cmp (100 um)} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=Cwo model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l181 lab=idac}
C {lab_pin.sym} 100 430 0 1 {name=l182 lab=vss}
T {estimated wire load: idac along the switch row (150 um) plus the route to Qref in the core (100 um)} 160 390 0 0 0.2 0.2 {}
