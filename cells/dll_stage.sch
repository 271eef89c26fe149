v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=nbias}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pbias}
C {opin.sym} -200 120 0 0 {name=p4 lab=middle}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPS1 L=3 W=20 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=steer1_p}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {starving, 60 um2 for matching} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPC1 L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sig_type=std_logic lab=steer1_p}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {steers to output} 520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MND1 L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=steer1_p}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {dump keeps starving fet saturated} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNC1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=steer1_n}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {steers to output} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MPD1 L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 1660 30 0 1 {name=l19 sig_type=std_logic lab=steer1_n}
C {lab_pin.sym} 1660 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {dump keeps starving fet saturated} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNS1 L=5 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=steer1_n}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {starving, 20 um2 for matching} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB11 L=0.3 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {L=0.3 for trip matching} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MPB11 L=0.3 W=1.6 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {unit logic size} 520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNB12 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=middle}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tap driver} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 200 0 0 {name=MPB12 L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 200 0 0 {name=l38 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 1300 230 0 1 {name=l39 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1300 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {unit logic size} 1240 245 0 0 0.2 0.2 {}
C {capa.sym} 1640 200 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 170 0 1 {name=l41 sig_type=std_logic lab=slow1}
C {lab_pin.sym} 1640 230 0 1 {name=l42 sig_type=std_logic lab=vss}
T {local} 1600 245 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 170 0 1 {name=l43 sig_type=std_logic lab=steer1_p}
C {lab_pin.sym} 2000 230 0 1 {name=l44 sig_type=std_logic lab=vss}
T {local} 1960 245 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=Cw15 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 370 0 1 {name=l45 sig_type=std_logic lab=steer1_n}
C {lab_pin.sym} 200 430 0 1 {name=l46 sig_type=std_logic lab=vss}
T {local} 160 445 0 0 0.2 0.2 {}
C {capa.sym} 560 400 0 0 {name=Cw12 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 370 0 1 {name=l47 sig_type=std_logic lab=sharp1}
C {lab_pin.sym} 560 430 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 520 445 0 0 0.2 0.2 {}
C {capa.sym} 920 400 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 370 0 1 {name=l49 sig_type=std_logic lab=middle}
C {lab_pin.sym} 920 430 0 1 {name=l50 sig_type=std_logic lab=vss}
T {tap to combiner} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPS2 L=3 W=20 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 400 0 0 {name=l52 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 430 0 1 {name=l53 sig_type=std_logic lab=steer2_p}
C {lab_pin.sym} 1300 400 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {starving, 60 um2 for matching} 1240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 400 0 0 {name=MPC2 L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 370 0 1 {name=l55 sig_type=std_logic lab=steer2_p}
C {lab_pin.sym} 1620 400 0 0 {name=l56 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1660 430 0 1 {name=l57 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1660 400 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {steers to output} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MND2 L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l59 sig_type=std_logic lab=steer2_p}
C {lab_pin.sym} 1980 400 0 0 {name=l60 sig_type=std_logic lab=middle}
C {lab_pin.sym} 2020 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l62 sig_type=std_logic lab=vss}
T {dump keeps starving fet saturated} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNC2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l63 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 180 600 0 0 {name=l64 sig_type=std_logic lab=middle}
C {lab_pin.sym} 220 630 0 1 {name=l65 sig_type=std_logic lab=steer2_n}
C {lab_pin.sym} 220 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {steers to output} 160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=MPD2 L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l68 sig_type=std_logic lab=middle}
C {lab_pin.sym} 580 630 0 1 {name=l69 sig_type=std_logic lab=steer2_n}
C {lab_pin.sym} 580 600 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {dump keeps starving fet saturated} 520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MNS2 L=5 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l71 sig_type=std_logic lab=steer2_n}
C {lab_pin.sym} 900 600 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {starving, 20 um2 for matching} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=MNB21 L=0.3 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l75 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1260 600 0 0 {name=l76 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1300 630 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l78 sig_type=std_logic lab=vss}
T {L=0.3 for trip matching} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MPB21 L=0.3 W=1.6 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l80 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 1660 630 0 1 {name=l81 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1660 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNB22 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=vss}
T {tap driver} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPB22 L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l88 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 220 830 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 800 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {unit logic size} 160 845 0 0 0.2 0.2 {}
C {capa.sym} 560 800 0 0 {name=Cw21 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 770 0 1 {name=l91 sig_type=std_logic lab=slow2}
C {lab_pin.sym} 560 830 0 1 {name=l92 sig_type=std_logic lab=vss}
T {local} 520 845 0 0 0.2 0.2 {}
C {capa.sym} 920 800 0 0 {name=Cw24 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 770 0 1 {name=l93 sig_type=std_logic lab=steer2_p}
C {lab_pin.sym} 920 830 0 1 {name=l94 sig_type=std_logic lab=vss}
T {local} 880 845 0 0 0.2 0.2 {}
C {capa.sym} 1280 800 0 0 {name=Cw25 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 770 0 1 {name=l95 sig_type=std_logic lab=steer2_n}
C {lab_pin.sym} 1280 830 0 1 {name=l96 sig_type=std_logic lab=vss}
T {local} 1240 845 0 0 0.2 0.2 {}
C {capa.sym} 1640 800 0 0 {name=Cw22 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 770 0 1 {name=l97 sig_type=std_logic lab=sharp2}
C {lab_pin.sym} 1640 830 0 1 {name=l98 sig_type=std_logic lab=vss}
T {wire estimate} 1600 845 0 0 0.2 0.2 {}
C {capa.sym} 2000 800 0 0 {name=Cw23 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 770 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 830 0 1 {name=l100 sig_type=std_logic lab=vss}
T {tap to combiner} 1960 845 0 0 0.2 0.2 {}
