v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=early}
C {ipin.sym} -200 40 0 0 {name=p2 lab=late}
C {ipin.sym} -200 80 0 0 {name=p3 lab=hold}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 160 0 0 {name=p5 lab=control}
C {opin.sym} -200 200 0 0 {name=p6 lab=nbias}
C {opin.sym} -200 240 0 0 {name=p7 lab=pbias}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPD L=2 W=32 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {takes 20 uA bias} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPN L=2 W=32 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {20 uA to sink diode} 520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MND L=2 W=8 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sink diode} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MNE L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=early}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {switch drive} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=MPE L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=early}
C {lab_pin.sym} 1660 30 0 1 {name=l19 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1660 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {unit logic size} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNL L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=late}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {unit logic size} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPL L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=late}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {unit logic size} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MNEP L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=early_delayed}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=early}
C {lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pass gate matches inverter} 520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPEP L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=early}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=early_delayed}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pass gate matches inverter} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNLP L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1260 200 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 230 0 1 {name=l39 sig_type=std_logic lab=late}
C {lab_pin.sym} 1300 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {pass gate matches inverter} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 200 0 0 {name=MPLP L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l41 sig_type=std_logic lab=late}
C {lab_pin.sym} 1620 200 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 230 0 1 {name=l43 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1660 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {pass gate matches inverter} 1600 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPU L=2 W=48 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 230 0 1 {name=l47 sig_type=std_logic lab=up_source}
C {lab_pin.sym} 2020 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {30 uA up, long L} 1960 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPSW L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=up_source}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=control}
C {lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {up to control} 160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 0 {name=MPSP L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l53 sig_type=std_logic lab=up_source}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=early_delayed}
C {lab_pin.sym} 580 430 0 1 {name=l55 sig_type=std_logic lab=park}
C {lab_pin.sym} 580 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {up parked} 520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=MNU L=2 W=12 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l57 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 900 400 0 0 {name=l58 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 940 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {30 uA down} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=MNSW L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l61 sig_type=std_logic lab=control}
C {lab_pin.sym} 1260 400 0 0 {name=l62 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 1300 430 0 1 {name=l63 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 1300 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {down to control} 1240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 400 0 0 {name=MNSP L=0.15 W=1 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 370 0 1 {name=l65 sig_type=std_logic lab=park}
C {lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1660 430 0 1 {name=l67 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 1660 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {down parked} 1600 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNH L=0.15 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 sig_type=std_logic lab=control}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2020 430 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {hold to minimum delay} 1960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CH1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l73 sig_type=std_logic lab=control}
C {lab_pin.sym} 200 630 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {5 pF hold, to vdd like MPV} 160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=CH2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 570 0 1 {name=l75 sig_type=std_logic lab=control}
C {lab_pin.sym} 560 630 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {5 pF hold, to vdd like MPV} 520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 600 0 0 {name=CH3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l77 sig_type=std_logic lab=control}
C {lab_pin.sym} 920 630 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {5 pF hold, to vdd like MPV} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 600 0 0 {name=CH4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l79 sig_type=std_logic lab=control}
C {lab_pin.sym} 1280 630 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {5 pF hold, to vdd like MPV} 1240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MPT L=2 W=16 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1660 630 0 1 {name=l83 sig_type=std_logic lab=follower_tail}
C {lab_pin.sym} 1660 600 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {10 uA tail} 1600 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPA L=0.5 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l85 sig_type=std_logic lab=follower_tail}
C {lab_pin.sym} 1980 600 0 0 {name=l86 sig_type=std_logic lab=control}
C {lab_pin.sym} 2020 630 0 1 {name=l87 sig_type=std_logic lab=follower_mirror}
C {lab_pin.sym} 2020 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pfet pair for low input} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPB L=0.5 W=4 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l89 sig_type=std_logic lab=follower_tail}
C {lab_pin.sym} 180 800 0 0 {name=l90 sig_type=std_logic lab=park}
C {lab_pin.sym} 220 830 0 1 {name=l91 sig_type=std_logic lab=park}
C {lab_pin.sym} 220 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {pfet pair for low input} 160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MNA L=0.5 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l93 sig_type=std_logic lab=follower_mirror}
C {lab_pin.sym} 540 800 0 0 {name=l94 sig_type=std_logic lab=follower_mirror}
C {lab_pin.sym} 580 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {mirror load} 520 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=MNB L=0.5 W=2 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l97 sig_type=std_logic lab=park}
C {lab_pin.sym} 900 800 0 0 {name=l98 sig_type=std_logic lab=follower_mirror}
C {lab_pin.sym} 940 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {mirror load} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 800 0 0 {name=CP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l101 sig_type=std_logic lab=park}
C {lab_pin.sym} 1280 830 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.5 pF carries park through pulses} 1240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 800 0 0 {name=CB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 770 0 1 {name=l103 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1640 830 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {1 pF keeps pump steps off the line bias} 1600 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPMIN L=2 W=29.6 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l106 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 830 0 1 {name=l107 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {minimum current, max delay} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPV L=4 W=20 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l110 sig_type=std_logic lab=control}
C {lab_pin.sym} 220 1030 0 1 {name=l111 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {control to current, long L} 160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MNBD L=5 W=16 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l113 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 1000 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {four starving nfets} 520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNBM L=5 W=16 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l117 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 1000 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {four starving nfets} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=MPBD L=3 W=80 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1000 0 0 {name=l122 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 1030 0 1 {name=l123 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {four starving pfets} 1240 1045 0 0 0.2 0.2 {}
C {capa.sym} 1640 1000 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 970 0 1 {name=l125 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1640 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 1600 1045 0 0 0.2 0.2 {}
C {capa.sym} 2000 1000 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 970 0 1 {name=l127 sig_type=std_logic lab=early_delayed}
C {lab_pin.sym} 2000 1030 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire estimate} 1960 1045 0 0 0.2 0.2 {}
C {capa.sym} 200 1200 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1170 0 1 {name=l129 sig_type=std_logic lab=up_source}
C {lab_pin.sym} 200 1230 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire estimate} 160 1245 0 0 0.2 0.2 {}
C {capa.sym} 560 1200 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 1170 0 1 {name=l131 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 560 1230 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire estimate} 520 1245 0 0 0.2 0.2 {}
C {capa.sym} 920 1200 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1170 0 1 {name=l133 sig_type=std_logic lab=park}
C {lab_pin.sym} 920 1230 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire estimate} 880 1245 0 0 0.2 0.2 {}
C {capa.sym} 1280 1200 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 1170 0 1 {name=l135 sig_type=std_logic lab=follower_mirror}
C {lab_pin.sym} 1280 1230 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire estimate} 1240 1245 0 0 0.2 0.2 {}
C {capa.sym} 1640 1200 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 1170 0 1 {name=l137 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 1640 1230 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate} 1600 1245 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 1170 0 1 {name=l139 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2000 1230 0 1 {name=l140 sig_type=std_logic lab=vss}
T {from beta_bias} 1960 1245 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=Cw14 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 1370 0 1 {name=l141 sig_type=std_logic lab=follower_tail}
C {lab_pin.sym} 200 1430 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate} 160 1445 0 0 0.2 0.2 {}
C {capa.sym} 560 1400 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 1370 0 1 {name=l143 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 560 1430 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate} 520 1445 0 0 0.2 0.2 {}
C {capa.sym} 920 1400 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1370 0 1 {name=l145 sig_type=std_logic lab=late_delayed}
C {lab_pin.sym} 920 1430 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate} 880 1445 0 0 0.2 0.2 {}
C {capa.sym} 1280 1400 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 1370 0 1 {name=l147 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 1430 0 1 {name=l148 sig_type=std_logic lab=vss}
T {runs along the line} 1240 1445 0 0 0.2 0.2 {}
C {capa.sym} 1640 1400 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 1370 0 1 {name=l149 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1640 1430 0 1 {name=l150 sig_type=std_logic lab=vss}
T {wire estimate} 1600 1445 0 0 0.2 0.2 {}
C {capa.sym} 2000 1400 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 1370 0 1 {name=l151 sig_type=std_logic lab=control}
C {lab_pin.sym} 2000 1430 0 1 {name=l152 sig_type=std_logic lab=vss}
T {wire estimate} 1960 1445 0 0 0.2 0.2 {}
