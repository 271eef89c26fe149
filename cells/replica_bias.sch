v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Slice bias tuned by vctl, replica half cell and amplifier, band gate switches} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctl}
C {ipin.sym} -300 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 240 0 0 {name=p7 lab=vbpb}
C {opin.sym} -300 280 0 0 {name=p8 lab=sel0}
C {opin.sym} -300 320 0 0 {name=p9 lab=sel1}
C {opin.sym} -300 360 0 0 {name=p10 lab=sel2}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MRD L=2 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {takes 20.4 uA from beta_bias at tt} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 0 0 0 {name=RF
W=0.35
L=35
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 30 0 1 {name=l6 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 200 kOhm} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CF model=cap_mim_m3_1 W=41 L=41 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vbf}
T {MIM, 3.39 pF, pole near 230 kHz} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MPF L=2 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l12 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1180 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {1:1 copy, 20 uA} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MND L=2 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l16 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=snd}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1500 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {sink reference} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RND
W=0.35
L=12.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l20 sig_type=std_logic lab=snd}
C {lab_pin.sym} 1800 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {about 13 kOhm, 0.27 V} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 0 0 0 {name=RFN
W=0.35
L=35
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 2120 30 0 1 {name=l24 sig_type=std_logic lab=vnbf}
C {lab_pin.sym} 2100 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {about 200 kOhm} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MCFN L=20 W=20 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=vnbf}
C {lab_pin.sym} 2460 0 0 1 {name=l29 sig_type=std_logic lab=vss}
T {about 3.4 pF, filters the copy} 2400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MNFIX L=2 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l30 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 220 270 0 1 {name=l31 sig_type=std_logic lab=snf}
C {lab_pin.sym} 180 240 0 0 {name=l32 sig_type=std_logic lab=vnbf}
C {lab_pin.sym} 220 240 0 1 {name=l33 sig_type=std_logic lab=vss}
T {fixed part, 167 uA at tt} 160 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 240 0 0 {name=RNF
W=2.8
L=12.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 210 0 1 {name=l34 sig_type=std_logic lab=snf}
C {lab_pin.sym} 520 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {RND at 8 times the width, quiets MNFIX} 480 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=MLIM L=2 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=88 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l37 sig_type=std_logic lab=tlim}
C {lab_pin.sym} 860 210 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 240 0 0 {name=l39 sig_type=std_logic lab=vbf}
C {lab_pin.sym} 860 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {caps the tuned part, 424 uA at vctl 0 V, tt} 800 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 240 0 0 {name=RDEG
W=1.41
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 210 0 1 {name=l41 sig_type=std_logic lab=tlim}
C {lab_pin.sym} 1160 270 0 1 {name=l42 sig_type=std_logic lab=tsrc}
C {lab_pin.sym} 1140 240 0 0 {name=l43 sig_type=std_logic lab=vss}
T {about 0.5 kOhm, linear tuning} 1120 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 240 0 0 {name=MTUNE L=0.5 W=16 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l44 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1500 210 0 1 {name=l45 sig_type=std_logic lab=tsrc}
C {lab_pin.sym} 1460 240 0 0 {name=l46 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1500 240 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {tuned part, falls as vctl rises} 1440 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=MTM1 L=1 W=96 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l48 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1820 270 0 1 {name=l49 sig_type=std_logic lab=stm1}
C {lab_pin.sym} 1780 240 0 0 {name=l50 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1820 240 0 1 {name=l51 sig_type=std_logic lab=vss}
T {tuned part mirror} 1760 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 240 0 0 {name=RTM1
W=0.69
L=0.82
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2120 210 0 1 {name=l52 sig_type=std_logic lab=stm1}
C {lab_pin.sym} 2120 270 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 240 0 0 {name=l54 sig_type=std_logic lab=vss}
T {degeneration, quiets the mirror} 2080 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 240 0 0 {name=MTM2 L=1 W=96 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 210 0 1 {name=l55 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2460 270 0 1 {name=l56 sig_type=std_logic lab=stm2}
C {lab_pin.sym} 2420 240 0 0 {name=l57 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2460 240 0 1 {name=l58 sig_type=std_logic lab=vss}
T {tuned part mirror} 2400 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 480 0 0 {name=RTM2
W=0.69
L=0.82
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 450 0 1 {name=l59 sig_type=std_logic lab=stm2}
C {lab_pin.sym} 200 510 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l61 sig_type=std_logic lab=vss}
T {degeneration, quiets the mirror} 160 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=MBIAS L=0.5 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l62 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 540 450 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l64 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 540 480 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {slice bias diode, gm for low noise} 480 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=RL1
W=0.35
L=55
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 450 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 510 0 1 {name=l67 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 820 480 0 0 {name=l68 sig_type=std_logic lab=vss}
T {low level divider, 0.45 vdd} 800 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 480 0 0 {name=RL2
W=0.35
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 450 0 1 {name=l69 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1160 510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 480 0 0 {name=l71 sig_type=std_logic lab=vss}
T {low level divider} 1120 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CVLOW model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 1 {name=l72 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1480 510 0 1 {name=l73 sig_type=std_logic lab=vss}
T {quiets the low level} 1440 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MINV0P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l74 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 1820 450 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 480 0 0 {name=l76 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1820 480 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {band bit inverter} 1760 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 480 0 0 {name=MINV0N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 450 0 1 {name=l78 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 2140 510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 480 0 0 {name=l80 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2140 480 0 1 {name=l81 sig_type=std_logic lab=vss}
T {band bit inverter} 2080 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MTN0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 450 0 1 {name=l82 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 2460 510 0 1 {name=l83 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2420 480 0 0 {name=l84 sig_type=std_logic lab=band0}
C {lab_pin.sym} 2460 480 0 1 {name=l85 sig_type=std_logic lab=vss}
T {gate switch to bias} 2400 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MTP0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l86 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 220 690 0 1 {name=l87 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 180 720 0 0 {name=l88 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} 220 720 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {gate switch to bias} 160 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MOFF0 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l90 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 540 690 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l92 sig_type=std_logic lab=band0}
C {lab_pin.sym} 540 720 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {slice off at vdd} 480 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 720 0 0 {name=CSEL0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 690 0 1 {name=l94 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 840 750 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {sel line decoupling} 800 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 720 0 0 {name=MINV1P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l98 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1500 690 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 720 0 0 {name=l100 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1500 720 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {band bit inverter} 1440 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 720 0 0 {name=MINV1N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l102 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 1820 750 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 720 0 0 {name=l104 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1820 720 0 1 {name=l105 sig_type=std_logic lab=vss}
T {band bit inverter} 1760 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 720 0 0 {name=MTN1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 690 0 1 {name=l106 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2140 750 0 1 {name=l107 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2100 720 0 0 {name=l108 sig_type=std_logic lab=band1}
C {lab_pin.sym} 2140 720 0 1 {name=l109 sig_type=std_logic lab=vss}
T {gate switch to bias} 2080 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 720 0 0 {name=MTP1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 750 0 1 {name=l110 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2460 690 0 1 {name=l111 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2420 720 0 0 {name=l112 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} 2460 720 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {gate switch to bias} 2400 765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MOFF1 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l114 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 220 930 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 960 0 0 {name=l116 sig_type=std_logic lab=band1}
C {lab_pin.sym} 220 960 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {slice off at vdd} 160 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=CSEL1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l118 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 520 990 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {sel line decoupling} 480 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 960 0 0 {name=MINV2P L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 990 0 1 {name=l122 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1180 930 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 960 0 0 {name=l124 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1180 960 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {band bit inverter} 1120 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=MINV2N L=0.15 W=0.5 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 930 0 1 {name=l126 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 1500 990 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 960 0 0 {name=l128 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1500 960 0 1 {name=l129 sig_type=std_logic lab=vss}
T {band bit inverter} 1440 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MTN2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l130 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1820 990 0 1 {name=l131 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1780 960 0 0 {name=l132 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1820 960 0 1 {name=l133 sig_type=std_logic lab=vss}
T {gate switch to bias} 1760 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 960 0 0 {name=MTP2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 990 0 1 {name=l134 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2140 930 0 1 {name=l135 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 2100 960 0 0 {name=l136 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 2140 960 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {gate switch to bias} 2080 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 960 0 0 {name=MOFF2 L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 990 0 1 {name=l138 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2460 930 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 960 0 0 {name=l140 sig_type=std_logic lab=band2}
C {lab_pin.sym} 2460 960 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {slice off at vdd} 2400 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CSEL2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l142 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 200 1230 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {sel line decoupling} 160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1200 0 0 {name=MREP L=0.3 W=19.0 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l146 sig_type=std_logic lab=rep}
C {lab_pin.sym} 860 1230 0 1 {name=l147 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 820 1200 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1200 0 1 {name=l149 sig_type=std_logic lab=vss}
T {quarter copy of the on side} 800 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1200 0 0 {name=MRTAIL L=0.3 W=77.0 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 1 {name=l150 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1180 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1200 0 0 {name=l152 sig_type=std_logic lab=vbn_drive}
C {lab_pin.sym} 1180 1200 0 1 {name=l153 sig_type=std_logic lab=vss}
T {quarter copy of the tail} 1120 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1200 0 0 {name=MDR L=0.7 W=0.46 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 1 {name=l154 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1500 1170 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1200 0 0 {name=l156 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1500 1200 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {quarter diode} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MFR L=0.5 W=1.81 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l158 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1820 1170 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l160 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1820 1200 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {quarter fixed slice} 1760 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1200 0 0 {name=MS0R L=0.5 W=0.645 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 1230 0 1 {name=l162 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2140 1170 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1200 0 0 {name=l164 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 2140 1200 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {quarter band bit 0} 2080 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1200 0 0 {name=MS1R L=0.5 W=0.645 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 1230 0 1 {name=l166 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2460 1170 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l168 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2460 1200 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {quarter band bit 1} 2400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1440 0 0 {name=MS2R L=0.5 W=0.645 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l170 sig_type=std_logic lab=rep}
C {lab_pin.sym} 220 1410 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1440 0 0 {name=l172 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 220 1440 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {quarter band bit 2} 160 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=MAT L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l174 sig_type=std_logic lab=atail}
C {lab_pin.sym} 540 1410 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {amplifier tail, fast replica loop} 480 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1440 0 0 {name=MA1 L=0.5 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l178 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 860 1410 0 1 {name=l179 sig_type=std_logic lab=atail}
C {lab_pin.sym} 820 1440 0 0 {name=l180 sig_type=std_logic lab=rep}
C {lab_pin.sym} 860 1440 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {wide input, fast replica loop} 800 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1440 0 0 {name=MA2 L=0.5 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 1 {name=l182 sig_type=std_logic lab=vbn_drive}
C {lab_pin.sym} 1180 1410 0 1 {name=l183 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1140 1440 0 0 {name=l184 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1180 1440 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {wide input, fast replica loop} 1120 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1440 0 0 {name=MAM1 L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1410 0 1 {name=l186 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1500 1470 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1440 0 0 {name=l188 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1500 1440 0 1 {name=l189 sig_type=std_logic lab=vss}
T {mirror load} 1440 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MAM2 L=1 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l190 sig_type=std_logic lab=vbn_drive}
C {lab_pin.sym} 1820 1470 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1440 0 0 {name=l192 sig_type=std_logic lab=amirror}
C {lab_pin.sym} 1820 1440 0 1 {name=l193 sig_type=std_logic lab=vss}
T {mirror load} 1760 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1680 0 0 {name=RZERO
W=1.41
L=0.52
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1480 1650 0 1 {name=l206 sig_type=std_logic lab=vbn_drive}
C {lab_pin.sym} 1480 1710 0 1 {name=l207 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 1680 0 0 {name=l208 sig_type=std_logic lab=vss}
T {about 0.4 kOhm, zero of the replica loop} 1440 1725 0 0 0.2 0.2 {}
T {vctl sets a share of the slice bias current: RDEG makes that share linear in vctl, and MLIM caps it below the window.} 0 1820 0 0 0.2 0.2 {}
T {The 20 uA reference is filtered at about 230 kHz, so beta_bias's noise above it does not move the ring.} 0 1850 0 0 0.2 0.2 {}
