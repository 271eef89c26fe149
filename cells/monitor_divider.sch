v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {free-running divide by 4} -400 -160 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {clock pair} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives two flops} -50 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives two flops} 250 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives two flops} 550 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives two flops} 850 50 0 0 0.2 0.2 {}
T {two-bit Johnson counter, all four states on the cycle} -60 110 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, 8 ns cycle} -50 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum, 8 ns cycle} 250 250 0 0 0.2 0.2 {}
T {flop first} -60 310 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=first_master}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {small pass gate, 4 ns cycle} -50 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l29 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 320 370 0 1 {name=l31 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {small pass gate, 4 ns cycle} 250 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l33 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {p about 2x n} 550 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 920 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {p about 2x n} 850 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l41 sig_type=std_logic lab=first_master_up}
C {lab_pin.sym} 1180 400 0 0 {name=l42 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 1220 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1150 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l45 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 1480 400 0 0 {name=l46 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 1520 370 0 1 {name=l47 sig_type=std_logic lab=first_master_up}
C {lab_pin.sym} 1520 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1450 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l49 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 1780 400 0 0 {name=l50 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1820 430 0 1 {name=l51 sig_type=std_logic lab=first_master_down}
C {lab_pin.sym} 1820 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 1750 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l53 sig_type=std_logic lab=first_master_down}
C {lab_pin.sym} 2080 400 0 0 {name=l54 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 2120 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 2050 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} -20 600 0 0 {name=l58 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 20 600 0 1 {name=l60 sig_type=std_logic lab=vss}
T {small pass gate, 4 ns cycle} -50 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M16 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l61 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 280 600 0 0 {name=l62 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 320 570 0 1 {name=l63 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 320 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {small pass gate, 4 ns cycle} 250 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M17 L=0.15 W=1.2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l65 sig_type=std_logic lab=first}
C {lab_pin.sym} 580 600 0 0 {name=l66 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 620 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives one gate} 550 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 sig_type=std_logic lab=first}
C {lab_pin.sym} 880 600 0 0 {name=l70 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 920 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {drives one gate} 850 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l73 sig_type=std_logic lab=first_slave_up}
C {lab_pin.sym} 1180 600 0 0 {name=l74 sig_type=std_logic lab=first}
C {lab_pin.sym} 1220 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1150 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l77 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1520 570 0 1 {name=l79 sig_type=std_logic lab=first_slave_up}
C {lab_pin.sym} 1520 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1450 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l81 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 1780 600 0 0 {name=l82 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 1820 630 0 1 {name=l83 sig_type=std_logic lab=first_slave_down}
C {lab_pin.sym} 1820 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 1750 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l85 sig_type=std_logic lab=first_slave_down}
C {lab_pin.sym} 2080 600 0 0 {name=l86 sig_type=std_logic lab=first}
C {lab_pin.sym} 2120 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 2050 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 1 {name=l89 sig_type=std_logic lab=first_master}
C {lab_pin.sym} 0 830 0 1 {name=l90 sig_type=std_logic lab=vss}
T {local net} -50 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 800 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 770 0 1 {name=l91 sig_type=std_logic lab=first_master_n}
C {lab_pin.sym} 300 830 0 1 {name=l92 sig_type=std_logic lab=vss}
T {local net} 250 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 800 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 770 0 1 {name=l93 sig_type=std_logic lab=first_slave}
C {lab_pin.sym} 600 830 0 1 {name=l94 sig_type=std_logic lab=vss}
T {local net} 550 850 0 0 0.2 0.2 {}
T {flop second} -60 910 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M23 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l95 sig_type=std_logic lab=second_master}
C {lab_pin.sym} -20 1000 0 0 {name=l96 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 20 1030 0 1 {name=l97 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1000 0 1 {name=l98 sig_type=std_logic lab=vss}
T {small pass gate, 4 ns cycle} -50 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M24 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l99 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 280 1000 0 0 {name=l100 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 320 970 0 1 {name=l101 sig_type=std_logic lab=first}
C {lab_pin.sym} 320 1000 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {small pass gate, 4 ns cycle} 250 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l103 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 580 1000 0 0 {name=l104 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 620 970 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {p about 2x n} 550 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M26 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l107 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 880 1000 0 0 {name=l108 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 920 1030 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
T {p about 2x n} 850 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 sig_type=std_logic lab=second_master_up}
C {lab_pin.sym} 1180 1000 0 0 {name=l112 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 1220 970 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1150 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l115 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 1480 1000 0 0 {name=l116 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 1520 970 0 1 {name=l117 sig_type=std_logic lab=second_master_up}
C {lab_pin.sym} 1520 1000 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1450 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l119 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 1780 1000 0 0 {name=l120 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1820 1030 0 1 {name=l121 sig_type=std_logic lab=second_master_down}
C {lab_pin.sym} 1820 1000 0 1 {name=l122 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 1750 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l123 sig_type=std_logic lab=second_master_down}
C {lab_pin.sym} 2080 1000 0 0 {name=l124 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 2120 1030 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l126 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 2050 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l127 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} -20 1200 0 0 {name=l128 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 1230 0 1 {name=l129 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 20 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
T {small pass gate, 4 ns cycle} -50 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M32 L=0.15 W=0.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l131 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 280 1200 0 0 {name=l132 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 320 1170 0 1 {name=l133 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 320 1200 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {small pass gate, 4 ns cycle} 250 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l135 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 1200 0 0 {name=l136 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 620 1170 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {drives a few logic inputs} 550 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l139 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 1200 0 0 {name=l140 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 920 1230 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l142 sig_type=std_logic lab=vss}
T {drives a few logic inputs} 850 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 sig_type=std_logic lab=second_slave_up}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 1170 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1150 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l147 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 1480 1200 0 0 {name=l148 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1520 1170 0 1 {name=l149 sig_type=std_logic lab=second_slave_up}
C {lab_pin.sym} 1520 1200 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {clocked keeper, minimum} 1450 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l151 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 1780 1200 0 0 {name=l152 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 1820 1230 0 1 {name=l153 sig_type=std_logic lab=second_slave_down}
C {lab_pin.sym} 1820 1200 0 1 {name=l154 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 1750 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l155 sig_type=std_logic lab=second_slave_down}
C {lab_pin.sym} 2080 1200 0 0 {name=l156 sig_type=std_logic lab=out}
C {lab_pin.sym} 2120 1230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {clocked keeper, minimum} 2050 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1370 0 1 {name=l159 sig_type=std_logic lab=second_master}
C {lab_pin.sym} 0 1430 0 1 {name=l160 sig_type=std_logic lab=vss}
T {local net} -50 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 300 1370 0 1 {name=l161 sig_type=std_logic lab=second_master_n}
C {lab_pin.sym} 300 1430 0 1 {name=l162 sig_type=std_logic lab=vss}
T {local net} 250 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1370 0 1 {name=l163 sig_type=std_logic lab=second_slave}
C {lab_pin.sym} 600 1430 0 1 {name=l164 sig_type=std_logic lab=vss}
T {local net} 550 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1400 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1370 0 1 {name=l165 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 900 1430 0 1 {name=l166 sig_type=std_logic lab=vss}
T {short local net} 850 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1400 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1370 0 1 {name=l167 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1200 1430 0 1 {name=l168 sig_type=std_logic lab=vss}
T {short local net} 1150 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1400 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1500 1370 0 1 {name=l169 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1500 1430 0 1 {name=l170 sig_type=std_logic lab=vss}
T {short local net} 1450 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1400 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1370 0 1 {name=l171 sig_type=std_logic lab=first}
C {lab_pin.sym} 1800 1430 0 1 {name=l172 sig_type=std_logic lab=vss}
T {short local net} 1750 1450 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1400 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1370 0 1 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 1430 0 1 {name=l174 sig_type=std_logic lab=vss}
T {output to the logic} 2050 1450 0 0 0.2 0.2 {}
