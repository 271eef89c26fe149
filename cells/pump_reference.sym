v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=bias dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {bias} 95 -6 0 1 0.15 0.15 {}
T {vdd} 95 14 0 1 0.15 0.15 {}
T {vss} 95 34 0 1 0.15 0.15 {}
T {@symname} -40 62 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
