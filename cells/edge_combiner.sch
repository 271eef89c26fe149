v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=tap0}
C {ipin.sym} -200 40 0 0 {name=p2 lab=tap1}
C {ipin.sym} -200 80 0 0 {name=p3 lab=tap2}
C {ipin.sym} -200 120 0 0 {name=p4 lab=tap3}
C {ipin.sym} -200 160 0 0 {name=p5 lab=tap4}
C {ipin.sym} -200 200 0 0 {name=p6 lab=tap5}
C {ipin.sym} -200 240 0 0 {name=p7 lab=tap6}
C {ipin.sym} -200 280 0 0 {name=p8 lab=tap7}
C {ipin.sym} -200 320 0 0 {name=p9 lab=tap8}
C {ipin.sym} -200 360 0 0 {name=p10 lab=tap9}
C {ipin.sym} -200 400 0 0 {name=p11 lab=tap10}
C {ipin.sym} -200 440 0 0 {name=p12 lab=tap11}
C {ipin.sym} -200 480 0 0 {name=p13 lab=tap12}
C {ipin.sym} -200 520 0 0 {name=p14 lab=tap13}
C {ipin.sym} -200 560 0 0 {name=p15 lab=tap14}
C {ipin.sym} -200 600 0 0 {name=p16 lab=tap15}
C {opin.sym} -200 640 0 0 {name=p17 lab=out}
C {iopin.sym} -200 680 0 0 {name=p18 lab=vdd}
C {iopin.sym} -200 720 0 0 {name=p19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNP0a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=p0_stack1}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {rising tap next to output} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNP0b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sig_type=std_logic lab=p0_stack1}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit logic size} 520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MPP0a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit logic size} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPP0b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNP1a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l17 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1660 30 0 1 {name=l19 sig_type=std_logic lab=p1_stack1}
C {lab_pin.sym} 1660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {rising tap next to output} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNP1b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=p1_stack1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit logic size} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPP1a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {unit logic size} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MPP1b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {unit logic size} 520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNP2a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=p2_stack1}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {rising tap next to output} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNP2b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 sig_type=std_logic lab=p2_stack1}
C {lab_pin.sym} 1260 200 0 0 {name=l38 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1300 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit logic size} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 200 0 0 {name=MPP2a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l42 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1660 230 0 1 {name=l43 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 1660 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPP2b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 2020 230 0 1 {name=l47 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 2020 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {unit logic size} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNP3a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=p3_stack1}
C {lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {rising tap next to output} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=MNP3b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l53 sig_type=std_logic lab=p3_stack1}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 580 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {unit logic size} 520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=MPP3a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 400 0 0 {name=l58 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 940 430 0 1 {name=l59 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 940 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {unit logic size} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPP3b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l62 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1300 430 0 1 {name=l63 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 1300 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MNP4a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 370 0 1 {name=l65 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1660 430 0 1 {name=l67 sig_type=std_logic lab=p4_stack1}
C {lab_pin.sym} 1660 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {rising tap next to output} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNP4b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 sig_type=std_logic lab=p4_stack1}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 2020 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {unit logic size} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPP4a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 220 630 0 1 {name=l75 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 220 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {unit logic size} 160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MPP4b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l78 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 580 630 0 1 {name=l79 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 580 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {unit logic size} 520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MNP5a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l81 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 900 600 0 0 {name=l82 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 940 630 0 1 {name=l83 sig_type=std_logic lab=p5_stack1}
C {lab_pin.sym} 940 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {rising tap next to output} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNP5b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l85 sig_type=std_logic lab=p5_stack1}
C {lab_pin.sym} 1260 600 0 0 {name=l86 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1300 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {unit logic size} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MPP5a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l90 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1660 630 0 1 {name=l91 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 1660 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPP5b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 2020 630 0 1 {name=l95 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 2020 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {unit logic size} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNP6a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 220 830 0 1 {name=l99 sig_type=std_logic lab=p6_stack1}
C {lab_pin.sym} 220 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {rising tap next to output} 160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MNP6b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l101 sig_type=std_logic lab=p6_stack1}
C {lab_pin.sym} 540 800 0 0 {name=l102 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 580 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {unit logic size} 520 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 800 0 0 {name=MPP6a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 800 0 0 {name=l106 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 940 830 0 1 {name=l107 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 940 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {unit logic size} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=MPP6b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l110 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1300 830 0 1 {name=l111 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 1300 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=MNP7a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 1 {name=l113 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 1620 800 0 0 {name=l114 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1660 830 0 1 {name=l115 sig_type=std_logic lab=p7_stack1}
C {lab_pin.sym} 1660 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {rising tap next to output} 1600 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNP7b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l117 sig_type=std_logic lab=p7_stack1}
C {lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 2020 830 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l120 sig_type=std_logic lab=vss}
T {unit logic size} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPP7a L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l122 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 220 1030 0 1 {name=l123 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 220 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {unit logic size} 160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1000 0 0 {name=MPP7b L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l126 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 580 1030 0 1 {name=l127 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 580 1000 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {unit logic size} 520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNQ01t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l129 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 900 1000 0 0 {name=l130 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 940 1030 0 1 {name=l131 sig_type=std_logic lab=q0_stack1}
C {lab_pin.sym} 940 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
T {both stack orders} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=MNQ01b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l133 sig_type=std_logic lab=q0_stack1}
C {lab_pin.sym} 1260 1000 0 0 {name=l134 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 1300 1030 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1000 0 1 {name=l136 sig_type=std_logic lab=vss}
T {unit logic size} 1240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1000 0 0 {name=MNQ02t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 970 0 1 {name=l137 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 1620 1000 0 0 {name=l138 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 1660 1030 0 1 {name=l139 sig_type=std_logic lab=q0_stack2}
C {lab_pin.sym} 1660 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
T {unit logic size} 1600 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNQ02b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l141 sig_type=std_logic lab=q0_stack2}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
T {unit logic size} 1960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPQ0a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l146 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 220 1230 0 1 {name=l147 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 220 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {unit logic size} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MPQ0b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l150 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 580 1230 0 1 {name=l151 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 580 1200 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {unit logic size} 520 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=MNQ11t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l153 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 900 1200 0 0 {name=l154 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 940 1230 0 1 {name=l155 sig_type=std_logic lab=q1_stack1}
C {lab_pin.sym} 940 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {both stack orders} 880 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MNQ11b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l157 sig_type=std_logic lab=q1_stack1}
C {lab_pin.sym} 1260 1200 0 0 {name=l158 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 1300 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
T {unit logic size} 1240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=MNQ12t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 1 {name=l161 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 1620 1200 0 0 {name=l162 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 1660 1230 0 1 {name=l163 sig_type=std_logic lab=q1_stack2}
C {lab_pin.sym} 1660 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {unit logic size} 1600 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNQ12b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 sig_type=std_logic lab=q1_stack2}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 2020 1230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {unit logic size} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPQ1a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l170 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 220 1430 0 1 {name=l171 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 220 1400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {unit logic size} 160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1400 0 0 {name=MPQ1b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l174 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 580 1430 0 1 {name=l175 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 580 1400 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {unit logic size} 520 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1400 0 0 {name=MNQ21t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l177 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 900 1400 0 0 {name=l178 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 940 1430 0 1 {name=l179 sig_type=std_logic lab=q2_stack1}
C {lab_pin.sym} 940 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {both stack orders} 880 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=MNQ21b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l181 sig_type=std_logic lab=q2_stack1}
C {lab_pin.sym} 1260 1400 0 0 {name=l182 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 1300 1430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1400 0 1 {name=l184 sig_type=std_logic lab=vss}
T {unit logic size} 1240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1400 0 0 {name=MNQ22t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 1 {name=l185 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 1620 1400 0 0 {name=l186 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 1660 1430 0 1 {name=l187 sig_type=std_logic lab=q2_stack2}
C {lab_pin.sym} 1660 1400 0 1 {name=l188 sig_type=std_logic lab=vss}
T {unit logic size} 1600 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MNQ22b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l189 sig_type=std_logic lab=q2_stack2}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 2020 1430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1400 0 1 {name=l192 sig_type=std_logic lab=vss}
T {unit logic size} 1960 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPQ2a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l194 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 220 1630 0 1 {name=l195 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 220 1600 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {unit logic size} 160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=MPQ2b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l198 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 580 1630 0 1 {name=l199 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 580 1600 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {unit logic size} 520 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1600 0 0 {name=MNQ31t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1570 0 1 {name=l201 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 900 1600 0 0 {name=l202 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 940 1630 0 1 {name=l203 sig_type=std_logic lab=q3_stack1}
C {lab_pin.sym} 940 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
T {both stack orders} 880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MNQ31b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l205 sig_type=std_logic lab=q3_stack1}
C {lab_pin.sym} 1260 1600 0 0 {name=l206 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 1300 1630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
T {unit logic size} 1240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1600 0 0 {name=MNQ32t L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1570 0 1 {name=l209 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 1620 1600 0 0 {name=l210 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 1660 1630 0 1 {name=l211 sig_type=std_logic lab=q3_stack2}
C {lab_pin.sym} 1660 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
T {unit logic size} 1600 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=MNQ32b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l213 sig_type=std_logic lab=q3_stack2}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 2020 1630 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1600 0 1 {name=l216 sig_type=std_logic lab=vss}
T {unit logic size} 1960 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPQ3a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l218 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 220 1830 0 1 {name=l219 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 220 1800 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {unit logic size} 160 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MPQ3b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1770 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1800 0 0 {name=l222 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 580 1830 0 1 {name=l223 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 580 1800 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {unit logic size} 520 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1800 0 0 {name=MPH01o L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1770 0 1 {name=l225 sig_type=std_logic lab=h0_stack1}
C {lab_pin.sym} 900 1800 0 0 {name=l226 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 940 1830 0 1 {name=l227 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 940 1800 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {both stack orders} 880 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1800 0 0 {name=MPH01s L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1800 0 0 {name=l230 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 1300 1830 0 1 {name=l231 sig_type=std_logic lab=h0_stack1}
C {lab_pin.sym} 1300 1800 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1800 0 0 {name=MPH02o L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 1 {name=l233 sig_type=std_logic lab=h0_stack2}
C {lab_pin.sym} 1620 1800 0 0 {name=l234 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 1660 1830 0 1 {name=l235 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 1660 1800 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPH02s L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 2020 1830 0 1 {name=l239 sig_type=std_logic lab=h0_stack2}
C {lab_pin.sym} 2020 1800 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {unit logic size} 1960 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MNH0a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l241 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 180 2000 0 0 {name=l242 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 220 2030 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {unit logic size} 160 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2000 0 0 {name=MNH0b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1970 0 1 {name=l245 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 540 2000 0 0 {name=l246 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 580 2030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2000 0 1 {name=l248 sig_type=std_logic lab=vss}
T {unit logic size} 520 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2000 0 0 {name=MPH11o L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1970 0 1 {name=l249 sig_type=std_logic lab=h1_stack1}
C {lab_pin.sym} 900 2000 0 0 {name=l250 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 940 2030 0 1 {name=l251 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 940 2000 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {both stack orders} 880 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2000 0 0 {name=MPH11s L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2000 0 0 {name=l254 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 1300 2030 0 1 {name=l255 sig_type=std_logic lab=h1_stack1}
C {lab_pin.sym} 1300 2000 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2000 0 0 {name=MPH12o L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1970 0 1 {name=l257 sig_type=std_logic lab=h1_stack2}
C {lab_pin.sym} 1620 2000 0 0 {name=l258 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 1660 2030 0 1 {name=l259 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 1660 2000 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MPH12s L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 2020 2030 0 1 {name=l263 sig_type=std_logic lab=h1_stack2}
C {lab_pin.sym} 2020 2000 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {unit logic size} 1960 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MNH1a L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l265 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 180 2200 0 0 {name=l266 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 220 2230 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 1 {name=l268 sig_type=std_logic lab=vss}
T {unit logic size} 160 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2200 0 0 {name=MNH1b L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2170 0 1 {name=l269 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 540 2200 0 0 {name=l270 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 580 2230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2200 0 1 {name=l272 sig_type=std_logic lab=vss}
T {unit logic size} 520 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2200 0 0 {name=MNO1t L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2170 0 1 {name=l273 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 2200 0 0 {name=l274 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 940 2230 0 1 {name=l275 sig_type=std_logic lab=o_stack1}
C {lab_pin.sym} 940 2200 0 1 {name=l276 sig_type=std_logic lab=vss}
T {drives retimer and PFD} 880 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2200 0 0 {name=MNO1b L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l277 sig_type=std_logic lab=o_stack1}
C {lab_pin.sym} 1260 2200 0 0 {name=l278 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 1300 2230 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2200 0 1 {name=l280 sig_type=std_logic lab=vss}
T {unit logic size} 1240 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2200 0 0 {name=MNO2t L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2170 0 1 {name=l281 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 2200 0 0 {name=l282 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 1660 2230 0 1 {name=l283 sig_type=std_logic lab=o_stack2}
C {lab_pin.sym} 1660 2200 0 1 {name=l284 sig_type=std_logic lab=vss}
T {unit logic size} 1600 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MNO2b L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l285 sig_type=std_logic lab=o_stack2}
C {lab_pin.sym} 1980 2200 0 0 {name=l286 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 2020 2230 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2200 0 1 {name=l288 sig_type=std_logic lab=vss}
T {unit logic size} 1960 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPOa L=0.15 W=3 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l290 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 220 2430 0 1 {name=l291 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 2400 0 1 {name=l292 sig_type=std_logic lab=vdd}
T {unit logic size} 160 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2400 0 0 {name=MPOb L=0.15 W=3 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2370 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l294 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 580 2430 0 1 {name=l295 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 2400 0 1 {name=l296 sig_type=std_logic lab=vdd}
T {unit logic size} 520 2445 0 0 0.2 0.2 {}
C {capa.sym} 920 2400 0 0 {name=Cwp0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 2370 0 1 {name=l297 sig_type=std_logic lab=pulse0_b}
C {lab_pin.sym} 920 2430 0 1 {name=l298 sig_type=std_logic lab=vss}
T {local} 880 2445 0 0 0.2 0.2 {}
C {capa.sym} 1280 2400 0 0 {name=Cwp1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 2370 0 1 {name=l299 sig_type=std_logic lab=pulse1_b}
C {lab_pin.sym} 1280 2430 0 1 {name=l300 sig_type=std_logic lab=vss}
T {local} 1240 2445 0 0 0.2 0.2 {}
C {capa.sym} 1640 2400 0 0 {name=Cwp2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 2370 0 1 {name=l301 sig_type=std_logic lab=pulse2_b}
C {lab_pin.sym} 1640 2430 0 1 {name=l302 sig_type=std_logic lab=vss}
T {local} 1600 2445 0 0 0.2 0.2 {}
C {capa.sym} 2000 2400 0 0 {name=Cwp3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 2370 0 1 {name=l303 sig_type=std_logic lab=pulse3_b}
C {lab_pin.sym} 2000 2430 0 1 {name=l304 sig_type=std_logic lab=vss}
T {local} 1960 2445 0 0 0.2 0.2 {}
C {capa.sym} 200 2600 0 0 {name=Cwp4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 2570 0 1 {name=l305 sig_type=std_logic lab=pulse4_b}
C {lab_pin.sym} 200 2630 0 1 {name=l306 sig_type=std_logic lab=vss}
T {local} 160 2645 0 0 0.2 0.2 {}
C {capa.sym} 560 2600 0 0 {name=Cwp5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 2570 0 1 {name=l307 sig_type=std_logic lab=pulse5_b}
C {lab_pin.sym} 560 2630 0 1 {name=l308 sig_type=std_logic lab=vss}
T {local} 520 2645 0 0 0.2 0.2 {}
C {capa.sym} 920 2600 0 0 {name=Cwp6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 2570 0 1 {name=l309 sig_type=std_logic lab=pulse6_b}
C {lab_pin.sym} 920 2630 0 1 {name=l310 sig_type=std_logic lab=vss}
T {local} 880 2645 0 0 0.2 0.2 {}
C {capa.sym} 1280 2600 0 0 {name=Cwp7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 2570 0 1 {name=l311 sig_type=std_logic lab=pulse7_b}
C {lab_pin.sym} 1280 2630 0 1 {name=l312 sig_type=std_logic lab=vss}
T {local} 1240 2645 0 0 0.2 0.2 {}
C {capa.sym} 1640 2600 0 0 {name=Cwq0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 2570 0 1 {name=l313 sig_type=std_logic lab=pair0}
C {lab_pin.sym} 1640 2630 0 1 {name=l314 sig_type=std_logic lab=vss}
T {wire estimate} 1600 2645 0 0 0.2 0.2 {}
C {capa.sym} 2000 2600 0 0 {name=Cwq1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 2570 0 1 {name=l315 sig_type=std_logic lab=pair1}
C {lab_pin.sym} 2000 2630 0 1 {name=l316 sig_type=std_logic lab=vss}
T {wire estimate} 1960 2645 0 0 0.2 0.2 {}
C {capa.sym} 200 2800 0 0 {name=Cwq2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 2770 0 1 {name=l317 sig_type=std_logic lab=pair2}
C {lab_pin.sym} 200 2830 0 1 {name=l318 sig_type=std_logic lab=vss}
T {wire estimate} 160 2845 0 0 0.2 0.2 {}
C {capa.sym} 560 2800 0 0 {name=Cwq3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 2770 0 1 {name=l319 sig_type=std_logic lab=pair3}
C {lab_pin.sym} 560 2830 0 1 {name=l320 sig_type=std_logic lab=vss}
T {wire estimate} 520 2845 0 0 0.2 0.2 {}
C {capa.sym} 920 2800 0 0 {name=Cwh0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 2770 0 1 {name=l321 sig_type=std_logic lab=half0_b}
C {lab_pin.sym} 920 2830 0 1 {name=l322 sig_type=std_logic lab=vss}
T {central node} 880 2845 0 0 0.2 0.2 {}
C {capa.sym} 1280 2800 0 0 {name=Cwh1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 2770 0 1 {name=l323 sig_type=std_logic lab=half1_b}
C {lab_pin.sym} 1280 2830 0 1 {name=l324 sig_type=std_logic lab=vss}
T {wire estimate} 1240 2845 0 0 0.2 0.2 {}
C {capa.sym} 1640 2800 0 0 {name=Cwo m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 2770 0 1 {name=l325 sig_type=std_logic lab=out}
C {lab_pin.sym} 1640 2830 0 1 {name=l326 sig_type=std_logic lab=vss}
T {to retimer and PFD} 1600 2845 0 0 0.2 0.2 {}
