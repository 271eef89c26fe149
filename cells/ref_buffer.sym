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
L 4 -130 60 130 60 {}
L 4 -130 -20 -130 60 {}
L 4 130 -20 130 60 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=in dir=in}
L 4 -150 0 -130 0 {}
T {in} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out}
L 4 130 0 150 0 {}
T {out} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout}
L 4 130 20 150 20 {}
T {vdd} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
L 4 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
T {@symname} -60 66 0 0 0.25 0.25 {}
T {@name} 135 66 0 0 0.2 0.2 {}
