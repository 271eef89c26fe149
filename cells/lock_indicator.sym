v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 100 -70 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=up dir=in}
L 4 -140 -30 -120 -30 {}
T {up} -115 -34 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=dn dir=in}
L 4 -140 -10 -120 -10 {}
T {dn} -115 -14 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=force_wide dir=in}
L 4 -140 10 -120 10 {}
T {force_wide} -115 6 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=ibias dir=inout}
L 4 120 -30 140 -30 {}
T {ibias} 115 -34 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=wide dir=out}
L 4 120 -10 140 -10 {}
T {wide} 115 -14 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vdd dir=inout}
L 4 120 10 140 10 {}
T {vdd} 115 6 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=vss dir=inout}
L 4 120 30 140 30 {}
T {vss} 115 26 0 1 0.2 0.2 {}
