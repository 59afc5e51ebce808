v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: Qref's loop and the base feeds} -400 -620 0 0 0.35 0.35 {}
T {The loop makes Qref conduct the DAC's current, and copies Qref's base drive onto the fingers.
The DAC sources IDAC into qc (Qref's collector). If Qref takes less than IDAC, qc rises, MN1 conducts more, the
hv PMOS mirror MP2/MP3 sources more into vb, and vb (hence Qref's base through RFC) rises until IC(Qref) = IDAC.
The same vb feeds the power manifold through RF (Rfeed), the replica's bases through RFR (Rfeed N/Nr) and Qref through RFC
(Rfeed N), so every finger runs at Qref's density. No feed is ever switched: the loop sees one load in every mode.
A follower would need its gate above VCC at slow_cold (second review, case 3): the PMOS mirror sources vb instead.
Loop (scripts in the failure notes): dominant pole at qc by CC, lead by RZ; unity gain 14-71 MHz, phase margin >= 47 deg
over the five corners (run lg, cc=50p rz=100 rpd=10k k=8 rdeg=3k).} -400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=qc}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=vbr}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MN1 20/1 hv: gate on Qref's collector; wide so qc stays 0.69-0.91 V (DAC headroom >= 1.0 V)} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RDEG w=0.5e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=sn}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=vss}
T {RDEG 3.1 kohm: degenerates MN1 so the loop gain spreads 4:1 and not 10:1 over the corners} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=dn}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=vcc}
T {MP2 4/1 hv: mirror diode} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP3 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=vcc}
T {MP3 8 x MP2: sources RPD's 0.1 mA plus the 49 fingers' base current (up to 0.11 mA at slow_hot); headroom at slow_hot with Rb's 0.55 V drop in the bench dac_margin} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RPD w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 300 -30 0 0 {name=l16 lab=vss}
T {RPD 10 kohm: pull-down, so MP3 always conducts and vb has a low, defined impedance (second pole near 40 MHz)} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -60 0 0 {name=CC model=cap_cmim w=91.5e-6 l=91.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -200 -90 0 0 {name=l17 lab=qc}
C {lab_pin.sym} -200 -30 0 0 {name=l18 lab=ccz}
T {CC + CC2 50 pF (2 + 2 x 91.5 um square): dominant pole at qc. CC returns to VCC and CC2 to vss (both AC grounds), so at power-up the pair divides VCC and qc starts near VCC/2, close to its 0.7-0.9 V: from 0 V the loop started 170 ns late, from VCC it overshot to 41 mA (failure notes)} -380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 40 0 0 {name=RZ w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 10 0 0 {name=l19 lab=ccz}
C {lab_pin.sym} -200 70 0 0 {name=l20 lab=vcc}
T {RZ, RZ2 216 ohm each (110 ohm for the pair): zero near the vb pole, phase margin from 30 to 47 deg at fast_cold} -380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=RF w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -90 0 0 {name=l21 lab=vb}
C {lab_pin.sym} 500 -30 0 0 {name=l22 lab=vbp}
T {RF (Rfeed) 216 ohm to the power manifold: 40 fingers' base current drops at most 20 mV (slow_hot)} 540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 60 0 0 {name=RFC w=0.5e-6 l=16.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 30 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 500 90 0 0 {name=l24 lab=qb}
T {RFC 8.64 kohm = N x RF (N = 40): Rfeed's copy for Qref's one finger, so the feed drop cancels} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 160 0 0 {name=RFR w=2e-6 l=8.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 130 0 0 {name=l31 lab=vb}
C {lab_pin.sym} 500 190 0 0 {name=l32 lab=vbr}
T {RFR 1.08 kohm = (N/Nr) x RF (Nr = 8): the replica's feed, the same drop as a power finger's} 540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -60 0 0 {name=CWVB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 700 -30 0 0 {name=l26 lab=vss}
T {estimated wire load: vb runs about 100 um of Metal2 to the core, 0.2 fF/um} 740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -60 0 0 {name=CC2 model=cap_cmim w=91.5e-6 l=91.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} -300 -90 0 0 {name=l27 lab=qc}
C {lab_pin.sym} -300 -30 0 0 {name=l28 lab=ccz2}
C {sg13g2_pr/rppd.sym} -300 40 0 0 {name=RZ2 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 10 0 0 {name=l29 lab=ccz2}
C {lab_pin.sym} -300 70 0 0 {name=l30 lab=vss}
