v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=middle}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small input load} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP1 L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=middle}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unit logic size} 520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MN2 L=0.15 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives line, logic, divider} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP2 L=0.15 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 45 0 0 0.2 0.2 {}
C {capa.sym} 1640 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 -30 0 1 {name=l17 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1640 30 0 1 {name=l18 sig_type=std_logic lab=vss}
T {short local net} 1600 45 0 0 0.2 0.2 {}
C {capa.sym} 2000 0 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 -30 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {line input and logic} 1960 45 0 0 0.2 0.2 {}
