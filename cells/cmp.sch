v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmp: replica-current comparator} -400 -800 0 0 0.30 0.30 {}
T {IREF mirror with its pin held near 1 V, sense Rs and reference Rref (one rppd unit, common centroid), continuous-time comparator, output on VDDL} -400 -760 0 0 0.25 0.25 {}
T {Trip: Rs*Irep = Rref*2*IREF. Rref/Rs = 24*(4+1/36) = 96.667 = 96*1.00694: the threshold sits half an LSB (0.694 %) above 4.800 mA (8 replica fingers at 0.600 mA) at IREF = 25.0 uA} -400 -720 0 0 0.22 0.22 {}
T {OUT high when Irep exceeds the threshold (v(crep) < v(vref)); OUT low while VDDL is absent; OUT high (n4 pulled down) while VCC is absent and VDDL up} -400 -690 0 0 0.22 0.22 {}
T {Pin: MD sinks IREF straight from iref. The pin amplifier MAP-MAN holds iref at the gate line's level (1.02-1.26 V over the corners, VCC - 0.64 V at slow_cold) and drives the line g through the PMOS mirror MLP-MPB into the line's sink MFS: a follower with its level shift removed, so that a reference on VCC keeps 0.64 V or more of compliance} -400 -660 0 0 0.22 0.22 {}
T {Loop: iref is the integrating node (CC-RZ), g the next pole; crossing 24-34 MHz, phase margin 66-69 deg over the corners (loop broken at MPB's gate). vref settles to 0.1 mV 64-72 ns after VCC reaches 1.9 V in a cold start} -400 -630 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RS[23:0] w=5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=crep}
T {Rs = unit/24 = 41.7 ohm: 200 mV at Irep 4.80 mA; unit 1 kohm, 5x19 um (95 um2): sigma(R) 0.17 % a unit, 0.035 % for Rs; 200 uA a unit} 70 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RRA[7:0] w=5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l3 lab=rt,ra[1:7]}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=ra[1:7],vref}
T {Rref, string A: 8 units in series = 8 kohm; same unit as Rs, interleaved with it} 70 -220 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RRB[7:0] w=5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l179 lab=rt,rb[1:7]}
C {lab_pin.sym} 0 -70 0 1 {name=l180 lab=rb[1:7],vref}
T {Rref, string B, parallel to A: Rref main = 4 kohm, 200 mV at MR's 50 uA; 16 units (sigma 0.043 %) against Rs's 24 (0.035 %): 0.11 mV of offset} 70 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTR[35:0] w=5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 0 30 0 1 {name=l6 lab=rt}
T {Rref trim: 36 units in parallel = unit/36 sets the half-LSB offset of the threshold (24/36 = 0.667 = 96*0.00694); at the VCC end, so that its 0.3 pF sits on a 28 ohm node and not on vref} 70 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MD w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l7 lab=iref}
C {lab_pin.sym} 780 -400 0 0 {name=l8 lab=g}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=sd}
C {lab_pin.sym} 820 -400 0 1 {name=l10 lab=vss}
T {IREF input device, drain on the pin: 800 um2 (sigma Vt 0.25 mV), Vov about 0.2 V; with 10 kohm degeneration the copy error is dVt/0.4 V} 870 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=RDD w=5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -280 0 1 {name=l11 lab=sd}
C {lab_pin.sym} 800 -220 0 1 {name=l12 lab=vss}
T {degeneration 10 kohm (0.25 V): divides the Vt mismatch by 1+gm*R; 960 um2 (sigma 0.05 %)} 870 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -250 0 0 {name=MRC w=80u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 1180 -250 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 1220 -220 0 1 {name=l15 lab=rm}
C {lab_pin.sym} 1220 -250 0 1 {name=l16 lab=vss}
T {cascode, gate at VCC: holds MR's drain at VCC-Vgs = 0.9-1.2 V, within 0.36 V of the pin (MD's drain): the trip moves by -0.07 % at slow_cold, +0.005 % at the fast corners} 1270 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MR w=160u l=10u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=rm}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=g}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=sr}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vss}
T {2:1 copy of IREF sunk through Rref: two MD units, MD between them (common centroid); 50 uA halves Rref, so vref recovers twice as fast from the input pair's kick; copy sigma 0.07 % (0.13 mV)} 870 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=RDR w=5u l=192u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 800 20 0 1 {name=l21 lab=sr}
C {lab_pin.sym} 800 80 0 1 {name=l22 lab=vss}
T {degeneration 5 kohm: two RDD units in parallel} 870 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MB w=40u l=5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=g}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 820 200 0 1 {name=l26 lab=vss}
T {1:1 copy to ibias (bias DAC reference): compliance 0.5 V, ibias sits at VCC-0.7..1.1 V; 200 um2 (copy sigma about 0.2 %, taken up by the search) keeps the gate line light} 870 180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 800 350 0 0 {name=RDB w=5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 320 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 800 380 0 1 {name=l28 lab=vss}
T {degeneration, as RDD} 870 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -550 0 0 {name=MAP w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 1180 -550 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1220 -520 0 1 {name=l31 lab=ta}
C {lab_pin.sym} 1220 -550 0 1 {name=l32 lab=vss}
T {pin amplifier, iref side: 12.5 uA at balance (MPB's 150 uA over 12); W/L 40, weak inversion} 1270 -570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MAN w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=g}
C {lab_pin.sym} 1220 -370 0 1 {name=l35 lab=ta}
C {lab_pin.sym} 1220 -400 0 1 {name=l36 lab=vss}
T {pin amplifier, g side: closes the follower, so the pin sits at g and g is a low-impedance node; MAN takes the rest of the tail} 1270 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RAT w=1u l=54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l37 lab=ta}
C {lab_pin.sym} 1200 -70 0 1 {name=l38 lab=vss}
T {tail resistor 14 kohm, 0.36-0.43 V: needs no bias from g, so the amplifier starts as the pin rises; its inputs follow g, so the tail holds near 28 uA at every corner} 1270 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -950 0 0 {name=MLP w=10u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -980 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 1180 -950 0 0 {name=l40 lab=ap}
C {lab_pin.sym} 1220 -920 0 1 {name=l41 lab=ap}
C {lab_pin.sym} 1220 -950 0 1 {name=l42 lab=vcc}
T {PMOS diode: ap is a low-impedance node (pole above 100 MHz)} 1270 -970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -950 0 0 {name=MPB w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -980 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 1580 -950 0 0 {name=l44 lab=ap}
C {lab_pin.sym} 1620 -920 0 1 {name=l45 lab=g}
C {lab_pin.sym} 1620 -950 0 1 {name=l46 lab=vcc}
T {gate-line driver, 12 x MLP: feeds MFS 150 uA; at power-up it sources 12 times the amplifier's tail into the gate line} 1670 -970 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MFS w=8u l=1u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=g}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=g}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=sfs}
C {lab_pin.sym} 1220 300 0 1 {name=l50 lab=vss}
T {gate-line sink: 6 small W/L 8 units with RDD's drop, so it carries 6 x IREF when g is right and the driver's current tracks IREF; 150 uA keeps g's pole above the loop's crossing} 1270 280 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=RDFS w=2.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=6}
C {lab_pin.sym} 1200 420 0 1 {name=l51 lab=sfs}
C {lab_pin.sym} 1200 480 0 1 {name=l52 lab=vss}
T {degeneration 1.67 kohm (6 x 10 kohm in parallel)} 1270 430 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -750 0 0 {name=MPS w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -780 0 1 {name=l53 lab=iref}
C {lab_pin.sym} 1180 -750 0 0 {name=l54 lab=vcc}
C {lab_pin.sym} 1220 -720 0 1 {name=l55 lab=g}
C {lab_pin.sym} 1220 -750 0 1 {name=l56 lab=iref}
T {start switch: if IREF comes before VCC it closes iref to g (MD a diode, iref clamped); off once VCC is up (Vsg about -1 V)} 1270 -770 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -700 0 0 {name=CC w=23u l=23u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 -730 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 1600 -670 0 1 {name=l58 lab=cz}
T {loop compensation 0.8 pF on iref, the loop's integrator; 0.66 pF left vref 0.1-0.2 mV off at 80 ns at fast_hot} 1670 -720 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 -550 0 0 {name=RZ w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -580 0 1 {name=l59 lab=cz}
C {lab_pin.sym} 1600 -520 0 1 {name=l60 lab=vss}
T {zero, 10 kohm with CC (8 ns): takes the gate line's pole; 13-18 kohm left a slow tail in vref} 1670 -570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=MT1 w=16u l=2u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 lab=g}
C {lab_pin.sym} 1620 -370 0 1 {name=l63 lab=st1}
C {lab_pin.sym} 1620 -400 0 1 {name=l64 lab=vss}
T {stage-1 tail 200 uA: 8 units of W/L 8 (as the IREF device) but 32 um2: little gate charge on g; 100 uA a side keeps stage 1 near 30 MHz with the large pair} 1670 -420 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 -250 0 0 {name=RDT1 w=2.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1600 -280 0 1 {name=l65 lab=st1}
C {lab_pin.sym} 1600 -220 0 1 {name=l66 lab=vss}
T {degeneration 1.25 kohm (8 x 10 kohm): same drop as RDD at 8x current; a tail needs no match} 1670 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MT2 w=16u l=2u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l67 lab=t2}
C {lab_pin.sym} 1580 -100 0 0 {name=l68 lab=g}
C {lab_pin.sym} 1620 -70 0 1 {name=l69 lab=st2}
C {lab_pin.sym} 1620 -100 0 1 {name=l70 lab=vss}
T {stage-2 tail 50 uA: two small W/L 8 units} 1670 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 50 0 0 {name=RDT2 w=2.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1600 20 0 1 {name=l71 lab=st2}
C {lab_pin.sym} 1600 80 0 1 {name=l72 lab=vss}
T {degeneration 5 kohm} 1670 30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MT3 w=16u l=2u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 1580 200 0 0 {name=l74 lab=g}
C {lab_pin.sym} 1620 230 0 1 {name=l75 lab=st3}
C {lab_pin.sym} 1620 200 0 1 {name=l76 lab=vss}
T {stage-3 tail 50 uA (two small W/L 8 units)} 1670 180 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 350 0 0 {name=RDT3 w=2.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1600 320 0 1 {name=l77 lab=st3}
C {lab_pin.sym} 1600 380 0 1 {name=l78 lab=vss}
T {degeneration 5 kohm} 1670 330 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=M1A w=400u l=4u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l79 lab=xa}
C {lab_pin.sym} 2380 -100 0 0 {name=l80 lab=crep}
C {lab_pin.sym} 2420 -70 0 1 {name=l81 lab=t1}
C {lab_pin.sym} 2420 -100 0 1 {name=l82 lab=vss}
T {input, crep side: 1600 um2 for sigma Vt 0.175 mV (7 mV*um kit coefficient), 0.25 mV for the pair; W/L 100 at 100 uA, moderate inversion; at 600 um2 the whole offset sigma was 0.72 mV} 2470 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=M1B w=400u l=4u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l83 lab=xb}
C {lab_pin.sym} 2780 -100 0 0 {name=l84 lab=vref}
C {lab_pin.sym} 2820 -70 0 1 {name=l85 lab=t1}
C {lab_pin.sym} 2820 -100 0 1 {name=l86 lab=vss}
T {input, vref side: as M1A, interdigitated with it} 2870 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MCA w=300u l=0.5u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l87 lab=o1a}
C {lab_pin.sym} 2380 -300 0 0 {name=l88 lab=vcc}
C {lab_pin.sym} 2420 -270 0 1 {name=l89 lab=xa}
C {lab_pin.sym} 2420 -300 0 1 {name=l90 lab=vss}
T {cascode, gate at VCC: keeps the input Cgd and drain cap off o1a; W/L 600, 6 x the pair's, puts its Vgs under M1A's, so M1A stays 55 mV or more past Vdsat (W/L 40 gave 0-30 mV, W/L 400 47 mV at slow_hot)} 2470 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -300 0 0 {name=MCB w=300u l=0.5u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l91 lab=o1b}
C {lab_pin.sym} 2780 -300 0 0 {name=l92 lab=vcc}
C {lab_pin.sym} 2820 -270 0 1 {name=l93 lab=xb}
C {lab_pin.sym} 2820 -300 0 1 {name=l94 lab=vss}
T {cascode of M1B: o1b swing no longer reaches vref through Cgd} 2870 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2400 -500 0 0 {name=R1A w=4u l=92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -530 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} 2400 -470 0 1 {name=l96 lab=o1a}
T {stage-1 load 6 kohm, 4x92 um (sigma 0.08 %): 0.6 V drop at 100 uA; gain about 6.4} 2470 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2800 -500 0 0 {name=R1B w=4u l=92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -530 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 2800 -470 0 1 {name=l98 lab=o1b}
T {stage-1 load, matched to R1A} 2870 -520 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2400 150 0 0 {name=CNA w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 120 0 1 {name=l99 lab=vref}
C {lab_pin.sym} 2400 180 0 1 {name=l100 lab=o1a}
T {neutralisation 220 fF: o1a moves against the tail, so its charge cancels the kick of M1B Cgs into the 4 kohm vref node; more speeds the decision but closes a positive loop on vref (600 fF: vref overshot 37 mV at power-up)} 2470 130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2800 150 0 0 {name=CNB w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 120 0 1 {name=l101 lab=crep}
C {lab_pin.sym} 2800 180 0 1 {name=l102 lab=o1b}
T {mirror image of CNA: equal load on o1a and o1b} 2870 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -100 0 0 {name=M2A w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -130 0 1 {name=l103 lab=o2a}
C {lab_pin.sym} 3380 -100 0 0 {name=l104 lab=o1a}
C {lab_pin.sym} 3420 -70 0 1 {name=l105 lab=t2}
C {lab_pin.sym} 3420 -100 0 1 {name=l106 lab=vss}
T {stage 2: 80 um2 (sigma Vt 0.78 mV), referred to the input through the stage-1 gain of 6.4: 0.17 mV} 3470 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -100 0 0 {name=M2B w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -130 0 1 {name=l107 lab=o2b}
C {lab_pin.sym} 3780 -100 0 0 {name=l108 lab=o1b}
C {lab_pin.sym} 3820 -70 0 1 {name=l109 lab=t2}
C {lab_pin.sym} 3820 -100 0 1 {name=l110 lab=vss}
T {stage 2, matched to M2A} 3870 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=R2A w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -330 0 1 {name=l111 lab=vcc}
C {lab_pin.sym} 3400 -270 0 1 {name=l112 lab=o2a}
T {stage-2 load 19 kohm: 0.48 V drop at 25 uA sets the stage-3 input level; gain about 4.7} 3470 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3800 -300 0 0 {name=R2B w=0.5u l=37u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -330 0 1 {name=l113 lab=vcc}
C {lab_pin.sym} 3800 -270 0 1 {name=l114 lab=o2b}
T {stage-2 load, matched to R2A} 3870 -320 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 0 0 0 {name=M3A w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l115 lab=d3a}
C {lab_pin.sym} 4380 0 0 0 {name=l116 lab=o2b}
C {lab_pin.sym} 4420 30 0 1 {name=l117 lab=t3}
C {lab_pin.sym} 4420 0 0 1 {name=l118 lab=vss}
T {stage 3 pair, 20 um2: stage 3 and its mirrors gave 0.36 mV of the input offset at 5 um2, 0.11 mV at 4 x the area} 4470 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M3B w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l119 lab=d3b}
C {lab_pin.sym} 4780 0 0 0 {name=l120 lab=o2a}
C {lab_pin.sym} 4820 30 0 1 {name=l121 lab=t3}
C {lab_pin.sym} 4820 0 0 1 {name=l122 lab=vss}
T {stage 3 pair} 4870 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -250 0 0 {name=M4A w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -280 0 1 {name=l123 lab=vcc}
C {lab_pin.sym} 4380 -250 0 0 {name=l124 lab=d3a}
C {lab_pin.sym} 4420 -220 0 1 {name=l125 lab=d3a}
C {lab_pin.sym} 4420 -250 0 1 {name=l126 lab=vcc}
T {PMOS diode: 25 uA; 4 x the first cut's area for matching} 4470 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -250 0 0 {name=M4B w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -280 0 1 {name=l127 lab=vcc}
C {lab_pin.sym} 4780 -250 0 0 {name=l128 lab=d3b}
C {lab_pin.sym} 4820 -220 0 1 {name=l129 lab=d3b}
C {lab_pin.sym} 4820 -250 0 1 {name=l130 lab=vcc}
T {PMOS diode} 4870 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -250 0 0 {name=M5A w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -280 0 1 {name=l131 lab=vcc}
C {lab_pin.sym} 5180 -250 0 0 {name=l132 lab=d3a}
C {lab_pin.sym} 5220 -220 0 1 {name=l133 lab=d6}
C {lab_pin.sym} 5220 -250 0 1 {name=l134 lab=vcc}
T {1:1 copy of M4A into the NMOS mirror} 5270 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -250 0 0 {name=M5B w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -280 0 1 {name=l135 lab=vcc}
C {lab_pin.sym} 5580 -250 0 0 {name=l136 lab=d3b}
C {lab_pin.sym} 5620 -220 0 1 {name=l137 lab=n4}
C {lab_pin.sym} 5620 -250 0 1 {name=l138 lab=vcc}
T {1:1 copy of M4B: pulls n4 up} 5670 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 0 0 0 {name=M6A w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 1 {name=l139 lab=d6}
C {lab_pin.sym} 5180 0 0 0 {name=l140 lab=d6}
C {lab_pin.sym} 5220 30 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 5220 0 0 1 {name=l142 lab=vss}
T {NMOS diode} 5270 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 0 0 0 {name=M6B w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l143 lab=n4}
C {lab_pin.sym} 5580 0 0 0 {name=l144 lab=d6}
C {lab_pin.sym} 5620 30 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l146 lab=vss}
T {pulls n4 down; n4 swings 0..VCC} 5670 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 250 0 0 {name=MLK w=0.3u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 220 0 1 {name=l147 lab=n4}
C {lab_pin.sym} 5580 250 0 0 {name=l148 lab=vddl}
C {lab_pin.sym} 5620 280 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 5620 250 0 1 {name=l150 lab=vss}
T {keeper: 0.3-0.8 uA (5 % of the OTA current) holds n4 low, OUT high, while VCC is absent} 5670 230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -250 0 0 {name=MOP w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -280 0 1 {name=l151 lab=vddl}
C {lab_pin.sym} 6180 -250 0 0 {name=l152 lab=n4}
C {lab_pin.sym} 6220 -220 0 1 {name=l153 lab=out}
C {lab_pin.sym} 6220 -250 0 1 {name=l154 lab=vddl}
T {output inverter on VDDL: hv gate takes n4 up to VCC; 2 um drives the logic input in under 1 ns} 6270 -270 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 0 0 0 {name=MON w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 1 {name=l155 lab=out}
C {lab_pin.sym} 6180 0 0 0 {name=l156 lab=n4}
C {lab_pin.sym} 6220 30 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 6220 0 0 1 {name=l158 lab=vss}
T {output pull-down; with VDDL absent both rails of the inverter are 0, so OUT is low} 6270 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 500 0 0 {name=CW_VREF model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 470 0 1 {name=l159 lab=vref}
C {lab_pin.sym} 2400 530 0 1 {name=l160 lab=vss}
T {estimated wire load: 150 um route from the Rref array to M1B and MR} 2470 480 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 620 0 0 {name=CW_CREP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 590 0 1 {name=l161 lab=crep}
C {lab_pin.sym} 2400 650 0 1 {name=l162 lab=vss}
T {estimated wire load: 150 um route from the Rs array to M1A (the replica route is outside the cell)} 2470 600 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 740 0 0 {name=CW_O1A model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 710 0 1 {name=l163 lab=o1a}
C {lab_pin.sym} 2400 770 0 1 {name=l164 lab=vss}
T {estimated wire load: 40 um stage-1 to stage-2 route} 2470 720 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 860 0 0 {name=CW_O1B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 830 0 1 {name=l165 lab=o1b}
C {lab_pin.sym} 2400 890 0 1 {name=l166 lab=vss}
T {estimated wire load: 40 um stage-1 to stage-2 route} 2470 840 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 980 0 0 {name=CW_O2A model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 950 0 1 {name=l167 lab=o2a}
C {lab_pin.sym} 2400 1010 0 1 {name=l168 lab=vss}
T {estimated wire load: 40 um stage-2 to stage-3 route} 2470 960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=CW_O2B model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 1 {name=l169 lab=o2b}
C {lab_pin.sym} 2400 1130 0 1 {name=l170 lab=vss}
T {estimated wire load: 40 um stage-2 to stage-3 route} 2470 1080 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1220 0 0 {name=CW_N4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1190 0 1 {name=l171 lab=n4}
C {lab_pin.sym} 2400 1250 0 1 {name=l172 lab=vss}
T {estimated wire load: 20 um route to the output inverter} 2470 1200 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1340 0 0 {name=CW_G model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 1310 0 1 {name=l173 lab=g}
C {lab_pin.sym} 2400 1370 0 1 {name=l174 lab=vss}
T {estimated wire load: 250 um gate line along the mirror and tail columns} 2470 1320 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1460 0 0 {name=CW_IREF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1430 0 1 {name=l175 lab=iref}
C {lab_pin.sym} 2400 1490 0 1 {name=l176 lab=vss}
T {estimated wire load: 80 um route from the pin to MD, MAP and CC} 2470 1440 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1580 0 0 {name=CW_OUT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1550 0 1 {name=l177 lab=out}
C {lab_pin.sym} 2400 1610 0 1 {name=l178 lab=vss}
T {estimated wire load: 80 um route to the pin} 2470 1560 0 0 0.18 0.18 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vddl}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=crep}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=out}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vss}
