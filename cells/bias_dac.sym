v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
T {vcc} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
T {vddl} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {ibias} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {d4} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {d3} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {d2} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
T {d1} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
T {d0} -55 64 0 0 0.2 0.2 {}
L 4 60 -70 80 -70 {}
T {idac} 55 -76 0 1 0.2 0.2 {}
L 4 60 -50 80 -50 {}
T {vss} 55 -56 0 1 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vcc dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vddl dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ibias dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d4 dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=d3 dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=d2 dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=d1 dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=d0 dir=inout}
B 5 77.5 -72.5 82.5 -67.5 {name=idac dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=vss dir=inout}
T {@symname} -50 -115 0 0 0.25 0.25 {}
T {@name} -50 95 0 0 0.2 0.2 {}
