v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 140 130 140 {}
L 4 -130 -20 -130 140 {}
L 4 130 -20 130 140 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=in}
L 4 -150 0 -130 0 {}
T {inp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=in}
L 4 -150 20 -130 20 {}
T {inn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=ibias dir=in}
L 4 -150 40 -130 40 {}
T {ibias} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=out dir=out}
L 4 -150 60 -130 60 {}
T {out} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vdd dir=inout}
L 4 -150 80 -130 80 {}
T {vdd} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vss dir=inout}
L 4 -150 100 -130 100 {}
T {vss} -125 96 0 0 0.2 0.2 {}
T {@symname} -60 146 0 0 0.25 0.25 {}
T {@name} 135 146 0 0 0.2 0.2 {}
