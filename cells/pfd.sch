v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=up}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=UCKN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {clock inverse} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=UCKP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice n for balance} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=ULD L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {loads one while clock low} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=UMFN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {master hold} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=UMFP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {twice n width} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=UMAPA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {master, cleared by reset} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=UMAPB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=UMANA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=uma_x}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {series pair, double width} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=UMANB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=uma_x}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {series pair, double width} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=UMIN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {master feedback} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=UMIP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l41 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l42 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 20 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {twice n for balance} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=USIN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l45 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 180 220 0 0 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 250 0 0 {name=l47 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 220 220 0 0 {name=l48 sig_type=std_logic lab=vss}
T {slave input} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=USIP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 250 0 0 {name=l49 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 380 220 0 0 {name=l50 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} 420 190 0 0 {name=l51 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 420 220 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {twice n width} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=USOPA L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 0 {name=l53 sig_type=std_logic lab=uso_x}
C {devices/lab_pin.sym} 580 220 0 0 {name=l54 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 620 190 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {slave, cleared by reset} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=USOPB L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 250 0 0 {name=l57 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 780 220 0 0 {name=l58 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 820 190 0 0 {name=l59 sig_type=std_logic lab=uso_x}
C {devices/lab_pin.sym} 820 220 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {series pair, 4x n} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=USONA L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l61 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 980 220 0 0 {name=l62 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l64 sig_type=std_logic lab=vss}
T {parallel pull-down} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=USONB L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l65 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l68 sig_type=std_logic lab=vss}
T {parallel pull-down} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=USFN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l69 sig_type=std_logic lab=u_s3}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l70 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l72 sig_type=std_logic lab=vss}
T {slave feedback} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=USFP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l73 sig_type=std_logic lab=u_s3}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l74 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {twice n for balance} 1540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=USHN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l77 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l78 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l79 sig_type=std_logic lab=u_s3}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l80 sig_type=std_logic lab=vss}
T {slave hold} 1740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=USHP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l81 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l82 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 410 0 0 {name=l83 sig_type=std_logic lab=u_s3}
C {devices/lab_pin.sym} 20 440 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {twice n width} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=UB1N L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l85 sig_type=std_logic lab=u_qb}
C {devices/lab_pin.sym} 180 440 0 0 {name=l86 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 220 470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 0 {name=l88 sig_type=std_logic lab=vss}
T {output buffer} 140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=UB1P L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l89 sig_type=std_logic lab=u_qb}
C {devices/lab_pin.sym} 380 440 0 0 {name=l90 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 420 410 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 440 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {twice n for balance} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=UB2N L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=l93 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 580 440 0 0 {name=l94 sig_type=std_logic lab=u_qb}
C {devices/lab_pin.sym} 620 470 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l96 sig_type=std_logic lab=vss}
T {drives pump inputs} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=UB2P L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l97 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 780 440 0 0 {name=l98 sig_type=std_logic lab=u_qb}
C {devices/lab_pin.sym} 820 410 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {twice n for balance} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=DCKN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l101 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 980 440 0 0 {name=l102 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l104 sig_type=std_logic lab=vss}
T {clock inverse} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=DCKP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l105 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l106 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {twice n for balance} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=DLD L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l109 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l110 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {loads one while clock low} 1340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=DMFN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l113 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l114 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l115 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l116 sig_type=std_logic lab=vss}
T {master hold} 1540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=DMFP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l117 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l118 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l119 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {twice n width} 1740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=DMAPA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l121 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l122 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {master, cleared by reset} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=DMAPB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l125 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 180 660 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 660 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {parallel pull-up} 140 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=DMANA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l129 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 380 660 0 0 {name=l130 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l131 sig_type=std_logic lab=dma_x}
C {devices/lab_pin.sym} 420 660 0 0 {name=l132 sig_type=std_logic lab=vss}
T {series pair, double width} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=DMANB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l133 sig_type=std_logic lab=dma_x}
C {devices/lab_pin.sym} 580 660 0 0 {name=l134 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 620 690 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 660 0 0 {name=l136 sig_type=std_logic lab=vss}
T {series pair, double width} 540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=DMIN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l137 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 780 660 0 0 {name=l138 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 820 690 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 660 0 0 {name=l140 sig_type=std_logic lab=vss}
T {master feedback} 740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=DMIP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l141 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 980 660 0 0 {name=l142 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {twice n for balance} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=DSIN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l145 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l146 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l147 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l148 sig_type=std_logic lab=vss}
T {slave input} 1140 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=DSIP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l149 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l150 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l151 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {twice n width} 1340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=DSOPA L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l153 sig_type=std_logic lab=dso_x}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l154 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {slave, cleared by reset} 1540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=DSOPB L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l157 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l158 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l159 sig_type=std_logic lab=dso_x}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {series pair, 4x n} 1740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=DSONA L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l161 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} -20 880 0 0 {name=l162 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 20 910 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 880 0 0 {name=l164 sig_type=std_logic lab=vss}
T {parallel pull-down} -60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=DSONB L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 0 {name=l165 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 180 880 0 0 {name=l166 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 220 910 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 880 0 0 {name=l168 sig_type=std_logic lab=vss}
T {parallel pull-down} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=DSFN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l169 sig_type=std_logic lab=d_s3}
C {devices/lab_pin.sym} 380 880 0 0 {name=l170 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 420 910 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 880 0 0 {name=l172 sig_type=std_logic lab=vss}
T {slave feedback} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=DSFP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l173 sig_type=std_logic lab=d_s3}
C {devices/lab_pin.sym} 580 880 0 0 {name=l174 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 620 850 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 880 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {twice n for balance} 540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=DSHN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 0 {name=l177 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 780 880 0 0 {name=l178 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 820 910 0 0 {name=l179 sig_type=std_logic lab=d_s3}
C {devices/lab_pin.sym} 820 880 0 0 {name=l180 sig_type=std_logic lab=vss}
T {slave hold} 740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 880 0 0 {name=DSHP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l181 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 980 880 0 0 {name=l182 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l183 sig_type=std_logic lab=d_s3}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {twice n width} 940 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=DB1N L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l185 sig_type=std_logic lab=d_qb}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l186 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l188 sig_type=std_logic lab=vss}
T {output buffer} 1140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=DB1P L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 0 {name=l189 sig_type=std_logic lab=d_qb}
C {devices/lab_pin.sym} 1380 880 0 0 {name=l190 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {twice n for balance} 1340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=DB2N L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l193 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l194 sig_type=std_logic lab=d_qb}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l196 sig_type=std_logic lab=vss}
T {drives pump inputs} 1540 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=DB2P L=0.15 W=2.6 nf=1 ad="'2.6*0.29'" as="'2.6*0.29'" pd="'2*(2.6+0.29)'" ps="'2*(2.6+0.29)'" nrd="'0.29/2.6'" nrs="'0.29/2.6'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l197 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l198 sig_type=std_logic lab=d_qb}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {twice n for balance} 1740 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=RAPA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l201 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l202 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {both high} -60 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=RAPB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l205 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l206 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {parallel pull-up} 140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=RANA L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l209 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l210 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l211 sig_type=std_logic lab=ra_x}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l212 sig_type=std_logic lab=vss}
T {series pair, double width} 340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=RANB L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l213 sig_type=std_logic lab=ra_x}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l214 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l216 sig_type=std_logic lab=vss}
T {series pair, double width} 540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=RD0N L=0.18 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l217 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l218 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l220 sig_type=std_logic lab=vss}
T {long L sets reset delay} 740 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=RD0P L=0.18 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l221 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l222 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {same L as n} 940 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=RBN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l225 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l226 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l228 sig_type=std_logic lab=vss}
T {reset inverse} 1140 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=RBP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l229 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l230 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {twice n for balance} 1340 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1100 0 0 {name=Cw_u_clkb m=1 value=1f}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l233 sig_type=std_logic lab=u_clkb}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l234 sig_type=std_logic lab=vss}
T {about 10 um of wire} 1540 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1100 0 0 {name=Cw_d_clkb m=1 value=1f}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l235 sig_type=std_logic lab=d_clkb}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l236 sig_type=std_logic lab=vss}
T {about 10 um of wire} 1740 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1320 0 0 {name=Cw_u_m1 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l237 sig_type=std_logic lab=u_m1}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l238 sig_type=std_logic lab=vss}
T {about 5 um of wire} -60 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1320 0 0 {name=Cw_d_m1 m=1 value=0.5f}
C {devices/lab_pin.sym} 200 1290 0 0 {name=l239 sig_type=std_logic lab=d_m1}
C {devices/lab_pin.sym} 200 1350 0 0 {name=l240 sig_type=std_logic lab=vss}
T {about 5 um of wire} 140 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1320 0 0 {name=Cw_u_m2 m=1 value=1f}
C {devices/lab_pin.sym} 400 1290 0 0 {name=l241 sig_type=std_logic lab=u_m2}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l242 sig_type=std_logic lab=vss}
T {about 10 um of wire} 340 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1320 0 0 {name=Cw_d_m2 m=1 value=1f}
C {devices/lab_pin.sym} 600 1290 0 0 {name=l243 sig_type=std_logic lab=d_m2}
C {devices/lab_pin.sym} 600 1350 0 0 {name=l244 sig_type=std_logic lab=vss}
T {about 10 um of wire} 540 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1320 0 0 {name=Cw_u_m3 m=1 value=0.5f}
C {devices/lab_pin.sym} 800 1290 0 0 {name=l245 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} 800 1350 0 0 {name=l246 sig_type=std_logic lab=vss}
T {about 5 um of wire} 740 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1320 0 0 {name=Cw_d_m3 m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l247 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l248 sig_type=std_logic lab=vss}
T {about 5 um of wire} 940 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1320 0 0 {name=Cw_u_s1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l249 sig_type=std_logic lab=u_s1}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l250 sig_type=std_logic lab=vss}
T {about 5 um of wire} 1140 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1320 0 0 {name=Cw_d_s1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l251 sig_type=std_logic lab=d_s1}
C {devices/lab_pin.sym} 1400 1350 0 0 {name=l252 sig_type=std_logic lab=vss}
T {about 5 um of wire} 1340 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1320 0 0 {name=Cw_u_q m=1 value=2f}
C {devices/lab_pin.sym} 1600 1290 0 0 {name=l253 sig_type=std_logic lab=u_q}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l254 sig_type=std_logic lab=vss}
T {about 20 um of wire} 1540 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1320 0 0 {name=Cw_d_q m=1 value=2f}
C {devices/lab_pin.sym} 1800 1290 0 0 {name=l255 sig_type=std_logic lab=d_q}
C {devices/lab_pin.sym} 1800 1350 0 0 {name=l256 sig_type=std_logic lab=vss}
T {about 20 um of wire} 1740 1370 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1540 0 0 {name=Cw_u_s3 m=1 value=0.5f}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l257 sig_type=std_logic lab=u_s3}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l258 sig_type=std_logic lab=vss}
T {about 5 um of wire} -60 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1540 0 0 {name=Cw_d_s3 m=1 value=0.5f}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l259 sig_type=std_logic lab=d_s3}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l260 sig_type=std_logic lab=vss}
T {about 5 um of wire} 140 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1540 0 0 {name=Cw_u_qb m=1 value=1f}
C {devices/lab_pin.sym} 400 1510 0 0 {name=l261 sig_type=std_logic lab=u_qb}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l262 sig_type=std_logic lab=vss}
T {about 10 um of wire} 340 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1540 0 0 {name=Cw_d_qb m=1 value=1f}
C {devices/lab_pin.sym} 600 1510 0 0 {name=l263 sig_type=std_logic lab=d_qb}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l264 sig_type=std_logic lab=vss}
T {about 10 um of wire} 540 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1540 0 0 {name=Cw_up m=1 value=5f}
C {devices/lab_pin.sym} 800 1510 0 0 {name=l265 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l266 sig_type=std_logic lab=vss}
T {about 50 um of wire} 740 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1540 0 0 {name=Cw_dn m=1 value=5f}
C {devices/lab_pin.sym} 1000 1510 0 0 {name=l267 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l268 sig_type=std_logic lab=vss}
T {about 50 um of wire} 940 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1540 0 0 {name=Cw_r0 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l269 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l270 sig_type=std_logic lab=vss}
T {about 10 um of wire} 1140 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1540 0 0 {name=Cw_rst m=1 value=3f}
C {devices/lab_pin.sym} 1400 1510 0 0 {name=l271 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l272 sig_type=std_logic lab=vss}
T {about 30 um of wire} 1340 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1540 0 0 {name=Cw_rstb m=1 value=3f}
C {devices/lab_pin.sym} 1600 1510 0 0 {name=l273 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l274 sig_type=std_logic lab=vss}
T {about 30 um of wire} 1540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=UMR L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l275 sig_type=std_logic lab=u_m3}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l276 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l277 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l278 sig_type=std_logic lab=vss}
T {clears master within the reset pulse} -60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=DMR L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l279 sig_type=std_logic lab=d_m3}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l280 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l282 sig_type=std_logic lab=vss}
T {clears master within the reset pulse} 340 1750 0 0 0.2 0.2 {}
