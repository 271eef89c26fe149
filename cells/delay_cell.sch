v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Differential delay cell with symmetric loads and band slices} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vbpb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vctl}
C {ipin.sym} -300 280 0 0 {name=p8 lab=sel0}
C {ipin.sym} -300 320 0 0 {name=p9 lab=sel1}
C {ipin.sym} -300 360 0 0 {name=p10 lab=sel2}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MINP L=0.3 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2x min L, sets gain} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MINN L=0.3 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2x min L, sets gain} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MTAIL L=0.3 W=30 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide, full current at vctl 0} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MDP L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {diode half, long L for flicker} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=MVP L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {tuned half, sets swing} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MFP L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {fixed slice, band 0 floor} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 0 0 0 {name=MS00P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 0 0 0 {name=l26 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 2140 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {band 0 slice 1 of 1} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MS10P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2460 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {band 1 slice 1 of 2} 2400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=MS11P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 240 0 0 {name=l34 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 220 210 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {band 1 slice 2 of 2} 160 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MS20P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 240 0 0 {name=l38 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 540 210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {band 2 slice 1 of 4} 480 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=MS21P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 240 0 0 {name=l42 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 860 210 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {band 2 slice 2 of 4} 800 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 240 0 0 {name=MS22P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 240 0 0 {name=l46 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1180 210 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 240 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {band 2 slice 3 of 4} 1120 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 240 0 0 {name=MS23P L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 240 0 0 {name=l50 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1500 210 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 240 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {band 2 slice 4 of 4} 1440 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 240 0 0 {name=MDN L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 240 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 210 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 240 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {diode half, long L for flicker} 1760 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 240 0 0 {name=MVN L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 270 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 240 0 0 {name=l58 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2140 210 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 240 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {tuned half, sets swing} 2080 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 240 0 0 {name=MFN L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 240 0 0 {name=l62 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2460 210 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 240 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {fixed slice, band 0 floor} 2400 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 480 0 0 {name=MS00N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 480 0 0 {name=l66 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 220 450 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 480 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {band 0 slice 1 of 1} 160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=MS10N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 480 0 0 {name=l70 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 540 450 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {band 1 slice 1 of 2} 480 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 480 0 0 {name=MS11N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 480 0 0 {name=l74 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 860 450 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 480 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {band 1 slice 2 of 2} 800 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 480 0 0 {name=MS20N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 510 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 480 0 0 {name=l78 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1180 450 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {band 2 slice 1 of 4} 1120 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 480 0 0 {name=MS21N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 510 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 480 0 0 {name=l82 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1500 450 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 480 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {band 2 slice 2 of 4} 1440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 480 0 0 {name=MS22N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 480 0 0 {name=l86 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1820 450 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 480 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {band 2 slice 3 of 4} 1760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 480 0 0 {name=MS23N L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 510 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2100 480 0 0 {name=l90 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2140 450 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 480 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {band 2 slice 4 of 4} 2080 525 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 480 0 0 {name=Cw_outp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2440 450 0 1 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2440 510 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 720 0 0 {name=Cw_outn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 690 0 1 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 750 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 520 720 0 0 {name=Cw_tail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 690 0 1 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 750 0 1 {name=l98 sig_type=std_logic lab=vss}
