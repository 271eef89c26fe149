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
L 4 -130 260 130 260 {}
L 4 -130 -20 -130 260 {}
L 4 130 -20 130 260 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vctl dir=in}
L 4 -150 0 -130 0 {}
T {vctl} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=band0 dir=in}
L 4 -150 20 -130 20 {}
T {band0} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=band1 dir=in}
L 4 -150 40 -130 40 {}
T {band1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=band2 dir=in}
L 4 -150 60 -130 60 {}
T {band2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ibias dir=in}
L 4 -150 80 -130 80 {}
T {ibias} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=vbn dir=out}
L 4 -150 100 -130 100 {}
T {vbn} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=vbpb dir=out}
L 4 -150 120 -130 120 {}
T {vbpb} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=sel0 dir=out}
L 4 -150 140 -130 140 {}
T {sel0} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=sel1 dir=out}
L 4 -150 160 -130 160 {}
T {sel1} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=sel2 dir=out}
L 4 -150 180 -130 180 {}
T {sel2} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=vdd dir=inout}
L 4 -150 200 -130 200 {}
T {vdd} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=vss dir=inout}
L 4 -150 220 -130 220 {}
T {vss} -125 216 0 0 0.2 0.2 {}
T {@symname} -60 266 0 0 0.25 0.25 {}
T {@name} 135 266 0 0 0.2 0.2 {}
