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
L 4 -130 240 130 240 {}
L 4 -130 -20 -130 240 {}
L 4 130 -20 130 240 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=inp dir=in}
L 4 -150 0 -130 0 {}
T {inp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=inn dir=in}
L 4 -150 20 -130 20 {}
T {inn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=outp dir=out}
L 4 -150 40 -130 40 {}
T {outp} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=outn dir=out}
L 4 -150 60 -130 60 {}
T {outn} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vbn dir=in}
L 4 -150 80 -130 80 {}
T {vbn} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vbpb dir=in}
L 4 -150 100 -130 100 {}
T {vbpb} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=sel0 dir=in}
L 4 -150 120 -130 120 {}
T {sel0} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=sel1 dir=in}
L 4 -150 140 -130 140 {}
T {sel1} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=sel2 dir=in}
L 4 -150 160 -130 160 {}
T {sel2} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=vdd dir=inout}
L 4 -150 180 -130 180 {}
T {vdd} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vss dir=inout}
L 4 -150 200 -130 200 {}
T {vss} -125 196 0 0 0.2 0.2 {}
T {@symname} -60 246 0 0 0.25 0.25 {}
T {@name} 135 246 0 0 0.2 0.2 {}
