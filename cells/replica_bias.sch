v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Replica half cell and amplifier, band slice bias and gate switches} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} -300 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=band2}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbpb}
C {opin.sym} -300 240 0 0 {name=p7 lab=sel0}
C {opin.sym} -300 280 0 0 {name=p8 lab=sel1}
C {opin.sym} -300 320 0 0 {name=p9 lab=sel2}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MBIAS L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1:1 with one slice} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RBIAS
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 22 kOhm, 20 uA a slice} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CBIAS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l8 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {holds vbpb against kicks} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MINV0P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l10 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1140 0 0 0 {name=l11 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1180 -30 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {band bit inverter} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MINV0N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l14 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1460 0 0 0 {name=l15 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1500 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {band bit inverter} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MTN0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1780 0 0 0 {name=l19 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1820 30 0 1 {name=l20 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1820 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {gate switch to bias} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MTP0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l22 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 2100 0 0 0 {name=l23 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 2140 -30 0 1 {name=l24 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2140 0 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {gate switch to bias} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 0 0 0 {name=MOFF0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l26 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 2420 0 0 0 {name=l27 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2460 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 0 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {slice off at vdd} 2400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=CSEL0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=l30 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 200 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {sel line decoupling} 160 285 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 240 0 0 {name=Cw_bandb0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 210 0 1 {name=l32 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 520 270 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 0 {name=MINV1P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l34 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 820 240 0 0 {name=l35 sig_type=std_logic lab=band1}
C {lab_pin.sym} 860 210 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 240 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {band bit inverter} 800 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MINV1N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l38 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1140 240 0 0 {name=l39 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1180 270 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 240 0 1 {name=l41 sig_type=std_logic lab=vss}
T {band bit inverter} 1120 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=MTN1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l42 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1460 240 0 0 {name=l43 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1500 270 0 1 {name=l44 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1500 240 0 1 {name=l45 sig_type=std_logic lab=vss}
T {gate switch to bias} 1440 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MTP1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l46 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1780 240 0 0 {name=l47 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1820 210 0 1 {name=l48 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1820 240 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {gate switch to bias} 1760 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 240 0 0 {name=MOFF1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 270 0 1 {name=l50 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2100 240 0 0 {name=l51 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2140 210 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 240 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {slice off at vdd} 2080 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 240 0 0 {name=CSEL1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 210 0 1 {name=l54 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2440 270 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {sel line decoupling} 2400 285 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 480 0 0 {name=Cw_bandb1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 450 0 1 {name=l56 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 200 510 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MINV2P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l58 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 500 480 0 0 {name=l59 sig_type=std_logic lab=band2}
C {lab_pin.sym} 540 450 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {band bit inverter} 480 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=MINV2N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l62 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 820 480 0 0 {name=l63 sig_type=std_logic lab=band2}
C {lab_pin.sym} 860 510 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 480 0 1 {name=l65 sig_type=std_logic lab=vss}
T {band bit inverter} 800 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 480 0 0 {name=MTN2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l66 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1140 480 0 0 {name=l67 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1180 510 0 1 {name=l68 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1180 480 0 1 {name=l69 sig_type=std_logic lab=vss}
T {gate switch to bias} 1120 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 480 0 0 {name=MTP2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 510 0 1 {name=l70 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1460 480 0 0 {name=l71 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1500 450 0 1 {name=l72 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1500 480 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {gate switch to bias} 1440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MOFF2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l74 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1780 480 0 0 {name=l75 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 450 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 480 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {slice off at vdd} 1760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CSEL2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l78 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2120 510 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {sel line decoupling} 2080 525 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 480 0 0 {name=Cw_bandb2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2440 450 0 1 {name=l80 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 2440 510 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 720 0 0 {name=MREP L=0.3 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l82 sig_type=std_logic lab=rep}
C {lab_pin.sym} 180 720 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 750 0 1 {name=l84 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 220 720 0 1 {name=l85 sig_type=std_logic lab=vss}
T {copy of the on side} 160 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=MRTAIL L=0.3 W=30 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l86 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 500 720 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 750 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=l89 sig_type=std_logic lab=vss}
T {copy of the tail} 480 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 720 0 0 {name=MDR L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l90 sig_type=std_logic lab=rep}
C {lab_pin.sym} 820 720 0 0 {name=l91 sig_type=std_logic lab=rep}
C {lab_pin.sym} 860 690 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 720 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {diode half, long L for flicker} 800 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 720 0 0 {name=MVR L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l94 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1140 720 0 0 {name=l95 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1180 690 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 720 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {tuned half, sets swing} 1120 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 720 0 0 {name=MFR L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l98 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1460 720 0 0 {name=l99 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1500 690 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 720 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {fixed slice, band 0 floor} 1440 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 720 0 0 {name=MS00R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l102 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1780 720 0 0 {name=l103 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1820 690 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 720 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {band 0 slice 1 of 1} 1760 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 720 0 0 {name=MS10R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 750 0 1 {name=l106 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2100 720 0 0 {name=l107 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2140 690 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 720 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {band 1 slice 1 of 2} 2080 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 720 0 0 {name=MS11R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 750 0 1 {name=l110 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2420 720 0 0 {name=l111 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2460 690 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 720 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {band 1 slice 2 of 2} 2400 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=MS20R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l114 sig_type=std_logic lab=rep}
C {lab_pin.sym} 180 960 0 0 {name=l115 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 220 930 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 960 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {band 2 slice 1 of 4} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 960 0 0 {name=MS21R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 990 0 1 {name=l118 sig_type=std_logic lab=rep}
C {lab_pin.sym} 500 960 0 0 {name=l119 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 540 930 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 960 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {band 2 slice 2 of 4} 480 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 960 0 0 {name=MS22R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l122 sig_type=std_logic lab=rep}
C {lab_pin.sym} 820 960 0 0 {name=l123 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 860 930 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 960 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {band 2 slice 3 of 4} 800 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 960 0 0 {name=MS23R L=1 W=0.8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 990 0 1 {name=l126 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1140 960 0 0 {name=l127 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1180 930 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 960 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {band 2 slice 4 of 4} 1120 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 960 0 0 {name=MAT L=2 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 990 0 1 {name=l130 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1460 960 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 930 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 960 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {about 8 uA tail} 1440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 960 0 0 {name=MA1 L=0.5 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 990 0 1 {name=l134 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1780 960 0 0 {name=l135 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 930 0 1 {name=l136 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1820 960 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {rep input} 1760 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 960 0 0 {name=MA2 L=0.5 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 990 0 1 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 960 0 0 {name=l139 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 2140 930 0 1 {name=l140 sig_type=std_logic lab=atail}
C {lab_pin.sym} 2140 960 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {vctl input} 2080 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 960 0 0 {name=MAM1 L=1 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 930 0 1 {name=l142 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 2420 960 0 0 {name=l143 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 2460 990 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 960 0 1 {name=l145 sig_type=std_logic lab=vss}
T {mirror, long L} 2400 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MAM2 L=1 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 1200 0 0 {name=l147 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 220 1230 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l149 sig_type=std_logic lab=vss}
T {mirror, long L} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CVBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
T {dominant pole of the bias loop} 480 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1200 0 0 {name=Cw_rep m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1170 0 1 {name=l152 sig_type=std_logic lab=rep}
C {lab_pin.sym} 840 1230 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 1200 0 0 {name=Cw_rtail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 1170 0 1 {name=l154 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1160 1230 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 1200 0 0 {name=Cw_atail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 1170 0 1 {name=l156 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1480 1230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_amirror m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 1 {name=l158 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1800 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
