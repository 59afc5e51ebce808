v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 0 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=qb dir=inout}
T {qb} -95 34 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=qc dir=inout}
T {qc} -95 74 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vss dir=inout}
T {vss} -95 114 0 0 0.15 0.15 {}
T {@symname} -40 80 0 0 0.3 0.3 {}
T {@name} -100 -25 0 0 0.2 0.2 {}
