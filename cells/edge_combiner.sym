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
L 4 -130 320 130 320 {}
L 4 -130 -20 -130 320 {}
L 4 130 -20 130 320 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=tap0 dir=in}
L 4 -150 0 -130 0 {}
T {tap0} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=tap1 dir=in}
L 4 -150 20 -130 20 {}
T {tap1} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=tap2 dir=in}
L 4 -150 40 -130 40 {}
T {tap2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=tap3 dir=in}
L 4 -150 60 -130 60 {}
T {tap3} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=tap4 dir=in}
L 4 -150 80 -130 80 {}
T {tap4} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=tap5 dir=in}
L 4 -150 100 -130 100 {}
T {tap5} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=tap6 dir=in}
L 4 -150 120 -130 120 {}
T {tap6} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=tap7 dir=in}
L 4 -150 140 -130 140 {}
T {tap7} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=tap8 dir=in}
L 4 -150 160 -130 160 {}
T {tap8} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=tap9 dir=in}
L 4 -150 180 -130 180 {}
T {tap9} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=tap10 dir=in}
L 4 -150 200 -130 200 {}
T {tap10} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=tap11 dir=in}
L 4 -150 220 -130 220 {}
T {tap11} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=tap12 dir=in}
L 4 -150 240 -130 240 {}
T {tap12} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=tap13 dir=in}
L 4 -150 260 -130 260 {}
T {tap13} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=tap14 dir=in}
L 4 -150 280 -130 280 {}
T {tap14} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=tap15 dir=in}
L 4 -150 300 -130 300 {}
T {tap15} -125 296 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=out dir=out}
L 4 130 0 150 0 {}
T {out} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout}
L 4 130 20 150 20 {}
T {vdd} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
L 4 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
T {@symname} -60 326 0 0 0.25 0.25 {}
T {@name} 135 326 0 0 0.2 0.2 {}
