v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 90 120 90 {}
L 4 -120 -70 -120 90 {}
L 4 120 -70 120 90 {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 100 -90 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=bias_line dir=out}
L 4 120 -50 140 -50 {}
T {bias_line} 115 -54 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=bias_indicator dir=out}
L 4 120 -30 140 -30 {}
T {bias_indicator} 115 -34 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=bias_converter dir=out}
L 4 120 -10 140 -10 {}
T {bias_converter} 115 -14 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=bias_output dir=out}
L 4 120 10 140 10 {}
T {bias_output} 115 6 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=bias_ring dir=out}
L 4 120 30 140 30 {}
T {bias_ring} 115 26 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=vdd dir=inout}
L 4 120 50 140 50 {}
T {vdd} 115 46 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=vss dir=inout}
L 4 120 70 140 70 {}
T {vss} 115 66 0 1 0.2 0.2 {}
