v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cb_bias: the CB-base rail of the cascode. VCB = 0.78 VCC (1.47-1.64 V over the corners), so the CE device keeps
Vce = VCB - Vbe >= 0.55 V. Push-pull: MP sources the CB bases' current (24 mA / beta, up to 0.1 mA at slow_hot), MN
sinks a standing 0.2 mA, so the rail holds when avalanche under drive reverses the base current (design review R8).
A follower cannot be used: its gate would sit above VCC. MA1/MA2 compare vcb with the divider and drive MP.
AC ground: CG 5.4 pF beside the damping branch RD + CD (R8: no series R in the CB-base ground; its damping in parallel).
With MP 20/0.5 and a 15 uA tail, sourcing 1 mA at power-up pulled vcb to 0 V at slow_hot and the search ran on a settling current (failure notes); now vcb holds 1.37 V at slow_hot under that load (scratch start-up run of the block).} -400 -620 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=vcb}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RA w=0.5e-6 l=34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -200 -170 0 0 {name=l2 lab=vref}
C {sg13g2_pr/rppd.sym} -200 -80 0 0 {name=RB w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -110 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -200 -50 0 0 {name=l4 lab=vss}
T {RA 17 k / RB 61 k: vref = 0.78 VCC at 25 uA} -380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=RBIAS w=0.5e-6 l=140e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -230 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -100 -170 0 0 {name=l6 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -80 0 1 {name=MB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -110 0 0 {name=l7 lab=nb}
C {lab_pin.sym} -40 -80 0 1 {name=l8 lab=nb}
C {lab_pin.sym} -80 -50 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -80 -80 0 0 {name=l10 lab=vss}
T {RBIAS 71 k into MB 2/2: 15 uA bias} -100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MT l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l14 lab=vss}
T {MT 4 x 2/2: tail 60 uA, so that g slews MP's 80 um gate within the ramp} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l15 lab=g}
C {lab_pin.sym} 80 0 0 0 {name=l16 lab=vref}
C {lab_pin.sym} 120 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=dd}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=vcb}
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l22 lab=vss}
T {MA1/MA2 10/1: error pair; the mirror's diode on the vcb side makes the loop negative} 360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MA3 l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 280 -150 0 0 {name=l24 lab=dd}
C {lab_pin.sym} 320 -120 0 1 {name=l25 lab=dd}
C {lab_pin.sym} 320 -150 0 1 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MA4 l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l27 lab=vcc}
C {lab_pin.sym} 80 -150 0 0 {name=l28 lab=dd}
C {lab_pin.sym} 120 -120 0 1 {name=l29 lab=g}
C {lab_pin.sym} 120 -150 0 1 {name=l30 lab=vcc}
T {MA3/MA4 4 x 4/1: mirror load for the 60 uA tail} 160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MP l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 480 -150 0 0 {name=l32 lab=g}
C {lab_pin.sym} 520 -120 0 1 {name=l33 lab=vcb}
C {lab_pin.sym} 520 -150 0 1 {name=l34 lab=vcc}
T {MP 80/0.5: sources 1 mA with 0.4 V across it at 1.9 V: at power-up the CB bases draw that while the CE devices saturate} 560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN l=2u w=16u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l35 lab=vcb}
C {lab_pin.sym} 480 0 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 520 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l38 lab=vss}
T {MN 16 x MB: standing sink of 0.2 mA (>= 0.1 mA at every corner)} 560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=CM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l39 lab=g}
C {lab_pin.sym} 700 -120 0 0 {name=l40 lab=vcb}
T {CM 0.6 pF: Miller compensation of the rail loop} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CG model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l41 lab=vcb}
C {lab_pin.sym} 700 30 0 0 {name=l42 lab=vss}
T {CG 5.4 pF: the CB base's AC ground at the core (L_cbb in eband_pa joins it to the core's rail)} 740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=RD w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 90 0 0 {name=l43 lab=vcb}
C {lab_pin.sym} 700 150 0 0 {name=l44 lab=nd}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=CD model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 800 150 0 0 {name=l46 lab=vss}
T {RD 50 ohm + CD 9.6 pF: parallel damping branch (R8, R4)} 840 120 0 0 0.2 0.2 {}
