v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vcc dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vddl dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=crep dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=ibias dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=inout}
B 5 -142.5 77.5 -137.5 82.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} -110 -130 0 0 0.2 0.2 {}
T {vcc} -115 -88 0 0 0.15 0.15 {}
T {vddl} -115 -48 0 0 0.15 0.15 {}
T {iref} -115 -8 0 0 0.15 0.15 {}
T {crep} -115 32 0 0 0.15 0.15 {}
T {vss} -115 72 0 0 0.15 0.15 {}
T {ibias} 80 -48 0 0 0.15 0.15 {}
T {out} 90 -8 0 0 0.15 0.15 {}
