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
L 4 100 0 100 280 {}
L 4 100 280 -100 280 {}
L 4 -100 280 -100 0 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcc dir=inout}
T {vcc} -95 34 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=inout}
T {en} -95 74 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=search dir=inout}
T {search} -95 114 0 0 0.15 0.15 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=vcb dir=inout}
T {vcb} 95 154 0 1 0.15 0.15 {}
L 4 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=vcbr dir=inout}
T {vcbr} 95 194 0 1 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=vss dir=inout}
T {vss} -95 234 0 0 0.15 0.15 {}
T {@symname} -40 130 0 0 0.3 0.3 {}
T {@name} -100 -25 0 0 0.2 0.2 {}
