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
L 4 -130 80 130 80 {}
L 4 -130 -20 -130 80 {}
L 4 130 -20 130 80 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=reference dir=in}
L 4 -150 0 -130 0 {}
T {reference} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=feedback dir=in}
L 4 -150 20 -130 20 {}
T {feedback} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=hold dir=in}
L 4 -150 40 -130 40 {}
T {hold} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=early dir=out}
L 4 130 0 150 0 {}
T {early} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=late dir=out}
L 4 130 20 150 20 {}
T {late} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vdd dir=inout}
L 4 130 40 150 40 {}
T {vdd} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vss dir=inout}
L 4 130 60 150 60 {}
T {vss} 125 56 0 1 0.2 0.2 {}
T {@symname} -60 86 0 0 0.25 0.25 {}
T {@name} 135 86 0 0 0.2 0.2 {}
