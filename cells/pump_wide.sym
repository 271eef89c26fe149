v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 260 {}
L 4 100 260 -100 260 {}
L 4 -100 260 -100 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=dn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=wide dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pumps_off dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=code0 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=code1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=code2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=code3 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=code4 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=code5 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=code6 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=bias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vctl dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {up} -95 -6 0 0 0.15 0.15 {}
T {dn} -95 14 0 0 0.15 0.15 {}
T {wide} -95 34 0 0 0.15 0.15 {}
T {pumps_off} -95 54 0 0 0.15 0.15 {}
T {code0} -95 74 0 0 0.15 0.15 {}
T {code1} -95 94 0 0 0.15 0.15 {}
T {code2} -95 114 0 0 0.15 0.15 {}
T {code3} -95 134 0 0 0.15 0.15 {}
T {code4} -95 154 0 0 0.15 0.15 {}
T {code5} -95 174 0 0 0.15 0.15 {}
T {code6} -95 194 0 0 0.15 0.15 {}
T {bias} -95 214 0 0 0.15 0.15 {}
T {vctl} 95 -6 0 1 0.15 0.15 {}
T {vdd} 95 14 0 1 0.15 0.15 {}
T {vss} 95 34 0 1 0.15 0.15 {}
T {@symname} -40 242 0 0 0.2 0.2 {}
T {@name} -100 -40 0 0 0.2 0.2 {}
