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
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=early dir=in}
L 4 -150 0 -130 0 {}
T {early} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=late dir=in}
L 4 -150 20 -130 20 {}
T {late} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=hold dir=in}
L 4 -150 40 -130 40 {}
T {hold} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ibias dir=inout}
L 4 130 0 150 0 {}
T {ibias} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=control dir=inout}
L 4 130 20 150 20 {}
T {control} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=nbias dir=out}
L 4 130 40 150 40 {}
T {nbias} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=pbias dir=out}
L 4 130 60 150 60 {}
T {pbias} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vdd dir=inout}
L 4 130 80 150 80 {}
T {vdd} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vss dir=inout}
L 4 130 100 150 100 {}
T {vss} 125 96 0 1 0.2 0.2 {}
T {@symname} -60 126 0 0 0.25 0.25 {}
T {@name} 135 126 0 0 0.2 0.2 {}
