v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pa_ref: Qref, a copy of one finger} -260 -400 0 0 0.35 0.35 {}
T {Qref: the same npn13G2 Nx=1, Rb (rppd) and Cb with Rd (cap_cmim, rsil) as a power finger, so that beta, the Rb corner
and temperature cancel between Qref and the fingers (design review R1). Its base is fed through Rfeed's copy (bias_mirror),
its collector qc takes the bias DAC's current: IC(Qref) = IDAC, one finger's 0.6 mA. Drawn at the centre of the core.} -260 -360 0 0 0.22 0.22 {}
T {same Rb as a finger: x = IB*Rb/Vt matches} -240 -200 0 0 0.2 0.2 {}
T {same Cb and Rd as a finger (no RF here; kept so that the finger's layout and parasitics are copied)} 60 -200 0 0 0.2 0.2 {}
T {Qref: npn13G2 Nx=1, the finger's device} 60 0 0 0 0.2 0.2 {}
T {estimated wire load: the qb/qc taps to bias_mirror, about 30 um of Metal2 each at 0.15 fF/um} 260 -120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=qb}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=qc}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RBQ w=0.5e-6 l=145e-6 b=2 model=rppd body=vss spiceprefix=X m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -100 -170 0 0 {name=l2 lab=bq}
C {sg13g2_pr/cap_cmim.sym} -40 -200 0 0 {name=CBQ model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rsil.sym} -40 -260 0 0 {name=RDQ w=2e-6 l=1e-6 b=0 model=rsil body=vss spiceprefix=X m=1}
C {lab_pin.sym} -40 -290 0 0 {name=l3 lab=qb}
C {lab_pin.sym} -40 -230 0 0 {name=l13 lab=dq}
C {lab_pin.sym} -40 -170 0 0 {name=l4 lab=bq}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=qc}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=bq}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 -120 0 0 {name=CWQC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l9 lab=qc}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 -120 0 0 {name=CWQB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 -150 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 160 -90 0 0 {name=l12 lab=vss}
