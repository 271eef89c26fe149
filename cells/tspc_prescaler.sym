v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=psel0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=psel1 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {psel0} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {psel1} -55 34 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.2 0.2 {}
T {@symname} -50 125 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
