v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pa_ref: Qref, a copy of one finger} -260 -400 0 0 0.35 0.35 {}
T {Qref: the same npn13G2 Nx=1, Rb (rhigh) and Cb (cap_cmim) as a power finger, so that beta, the Rb corner
and temperature cancel between Qref and the fingers (design review R1). Its base is fed through Rfeed's copy (bias_mirror),
its collector qc takes the bias DAC's current: IC(Qref) = IDAC, one finger's 0.6 mA. Drawn at the centre of the core.} -260 -360 0 0 0.22 0.22 {}
T {same Rb as a finger: x = IB*Rb/Vt matches} -240 -200 0 0 0.2 0.2 {}
T {same Cb as a finger (no RF here; kept so that the finger's layout and parasitics are copied)} 60 -200 0 0 0.2 0.2 {}
T {Qref: npn13G2 Nx=1, the finger's device} 60 0 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=qb}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=qc}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rhigh.sym} -100 -200 0 0 {name=RBQ w=0.5e-6 l=68e-6 b=0 model=rhigh body=vss spiceprefix=X m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -100 -170 0 0 {name=l2 lab=bq}
C {sg13g2_pr/cap_cmim.sym} -40 -200 0 0 {name=CBQ model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -230 0 0 {name=l3 lab=qb}
C {lab_pin.sym} -40 -170 0 0 {name=l4 lab=bq}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=qc}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=bq}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {wire loads: none drawn here; the layout's extraction (build/extracted/pa_ref.spice) carries them} 260 -120 0 0 0.2 0.2 {}
