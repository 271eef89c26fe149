v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vctl}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=wide}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=preset0}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=preset1}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R, 5 kOhm} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1[31:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=vdd}
T {C1, 58 pF to vdd} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=24.3 L=24.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {C2, 2.4 pF to vdd} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RS W=1.41 L=1.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {Rs, 0.7 kOhm} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=WIN L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=wideb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wide inverse} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=WIP L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=wideb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {twice n for balance} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=TSN L=0.15 W=40 nf=8 ad="'int((8+1)/2)*40/8*0.29'" as="'int((8+2)/2)*40/8*0.29'" pd="'2*int((8+1)/2)*(40/8+0.29)'" ps="'2*int((8+2)/2)*(40/8+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=wide}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Rs switch, under 80 Ohm} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=TSP L=0.35 W=80 nf=16 ad="'int((16+1)/2)*80/16*0.29'" as="'int((16+2)/2)*80/16*0.29'" pd="'2*int((16+1)/2)*(80/16+0.29)'" ps="'2*int((16+2)/2)*(80/16+0.29)'" nrd="'0.29/80'" nrs="'0.29/80'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=wideb}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {lvt for mid-rail vctl} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=I0N L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} -20 220 0 0 {name=l28 sig_type=std_logic lab=preset0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {preset inverse} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=I0P L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=l31 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} 180 220 0 0 {name=l32 sig_type=std_logic lab=preset0}
C {devices/lab_pin.sym} 220 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 220 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {twice n for balance} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=I1N L=0.15 W=0.65 nf=1 ad="'0.65*0.29'" as="'0.65*0.29'" pd="'2*(0.65+0.29)'" ps="'2*(0.65+0.29)'" nrd="'0.29/0.65'" nrs="'0.29/0.65'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 380 220 0 0 {name=l36 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 220 0 0 {name=l38 sig_type=std_logic lab=vss}
T {preset inverse} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=I1P L=0.15 W=1.3 nf=1 ad="'1.3*0.29'" as="'1.3*0.29'" pd="'2*(1.3+0.29)'" ps="'2*(1.3+0.29)'" nrd="'0.29/1.3'" nrs="'0.29/1.3'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 0 {name=l39 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 580 220 0 0 {name=l40 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 620 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {twice n for balance} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=PH0 L=0.15 W=20 nf=4 ad="'int((4+1)/2)*20/4*0.29'" as="'int((4+2)/2)*20/4*0.29'" pd="'2*int((4+1)/2)*(20/4+0.29)'" ps="'2*int((4+2)/2)*(20/4+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 250 0 0 {name=l43 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 780 220 0 0 {name=l44 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} 820 190 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 220 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {divider on unless 00} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=PH1 L=0.15 W=20 nf=4 ad="'int((4+1)/2)*20/4*0.29'" as="'int((4+2)/2)*20/4*0.29'" pd="'2*int((4+1)/2)*(20/4+0.29)'" ps="'2*int((4+2)/2)*(20/4+0.29)'" nrd="'0.29/20'" nrs="'0.29/20'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l47 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 980 220 0 0 {name=l48 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {low Ron against 12 kOhm} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 220 0 0 {name=RD0 W=1.41 L=21.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l51 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l52 sig_type=std_logic lab=tap_high}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l53 sig_type=std_logic lab=vss}
T {0.42 of divider} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 220 0 0 {name=RD1 W=1.41 L=3.135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l54 sig_type=std_logic lab=tap_high}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l55 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l56 sig_type=std_logic lab=vss}
T {0.08 of divider} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=RD2 W=1.41 L=3.135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l57 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 0 470 0 0 {name=l58 sig_type=std_logic lab=tap_low}
C {devices/lab_pin.sym} -20 440 0 0 {name=l59 sig_type=std_logic lab=vss}
T {0.08 of divider} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=RD3 W=1.41 L=21.59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l60 sig_type=std_logic lab=tap_low}
C {devices/lab_pin.sym} 200 470 0 0 {name=l61 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 180 440 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.42 of divider} 140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=NF0 L=0.15 W=5 nf=1 ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'" nrd="'0.29/5'" nrs="'0.29/5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l63 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 380 440 0 0 {name=l64 sig_type=std_logic lab=preset0}
C {devices/lab_pin.sym} 420 470 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 440 0 0 {name=l66 sig_type=std_logic lab=vss}
T {divider on unless 00} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=NF1 L=0.15 W=5 nf=1 ad="'5*0.29'" as="'5*0.29'" pd="'2*(5+0.29)'" ps="'2*(5+0.29)'" nrd="'0.29/5'" nrs="'0.29/5'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=l67 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 580 440 0 0 {name=l68 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 620 470 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l70 sig_type=std_logic lab=vss}
T {low Ron against 12 kOhm} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=THN L=0.15 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=l71 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 780 440 0 0 {name=l72 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l73 sig_type=std_logic lab=tap_high}
C {devices/lab_pin.sym} 820 440 0 0 {name=l74 sig_type=std_logic lab=vss}
T {high tap, 11} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=THP L=0.15 W=4 nf=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l75 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 980 440 0 0 {name=l76 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l77 sig_type=std_logic lab=tap_high}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {twice n width} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=TLN L=0.15 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l79 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l80 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l81 sig_type=std_logic lab=tap_low}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l82 sig_type=std_logic lab=vss}
T {low tap, 01} 1140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=TLP L=0.15 W=4 nf=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l83 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l84 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l85 sig_type=std_logic lab=tap_low}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {twice n width} 1340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=TAN L=0.15 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l87 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} -20 660 0 0 {name=l88 sig_type=std_logic lab=preset0}
C {devices/lab_pin.sym} 20 690 0 0 {name=l89 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 20 660 0 0 {name=l90 sig_type=std_logic lab=vss}
T {odd codes} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 660 0 0 {name=TAP L=0.15 W=4 nf=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 0 {name=l91 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 180 660 0 0 {name=l92 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} 220 630 0 0 {name=l93 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 220 660 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {twice n width} 140 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=TMN L=0.15 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l95 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 380 660 0 0 {name=l96 sig_type=std_logic lab=preset1}
C {devices/lab_pin.sym} 420 690 0 0 {name=l97 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 420 660 0 0 {name=l98 sig_type=std_logic lab=vss}
T {middle tap, 10} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=TMP L=0.15 W=4 nf=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 690 0 0 {name=l99 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 580 660 0 0 {name=l100 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l101 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 620 660 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {twice n width} 540 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=TBN L=0.15 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l103 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 780 660 0 0 {name=l104 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} 820 690 0 0 {name=l105 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 820 660 0 0 {name=l106 sig_type=std_logic lab=vss}
T {even codes} 740 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=TBP L=0.15 W=4 nf=1 ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 0 {name=l107 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 980 660 0 0 {name=l108 sig_type=std_logic lab=preset0}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l109 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {twice n width} 940 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 660 0 0 {name=Cw_vctl m=1 value=5f}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l111 sig_type=std_logic lab=vctl}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l112 sig_type=std_logic lab=vss}
T {about 50 um of wire} 1140 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 660 0 0 {name=Cw_zero m=1 value=5f}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l113 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1400 690 0 0 {name=l114 sig_type=std_logic lab=vss}
T {about 50 um of wire} 1340 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 880 0 0 {name=Cw_rs m=1 value=2f}
C {devices/lab_pin.sym} 0 850 0 0 {name=l115 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 0 910 0 0 {name=l116 sig_type=std_logic lab=vss}
T {about 20 um of wire} -60 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 880 0 0 {name=Cw_wideb m=1 value=2f}
C {devices/lab_pin.sym} 200 850 0 0 {name=l117 sig_type=std_logic lab=wideb}
C {devices/lab_pin.sym} 200 910 0 0 {name=l118 sig_type=std_logic lab=vss}
T {about 20 um of wire} 140 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 880 0 0 {name=Cw_preset0b m=1 value=2f}
C {devices/lab_pin.sym} 400 850 0 0 {name=l119 sig_type=std_logic lab=preset0b}
C {devices/lab_pin.sym} 400 910 0 0 {name=l120 sig_type=std_logic lab=vss}
T {about 20 um of wire} 340 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 880 0 0 {name=Cw_preset1b m=1 value=2f}
C {devices/lab_pin.sym} 600 850 0 0 {name=l121 sig_type=std_logic lab=preset1b}
C {devices/lab_pin.sym} 600 910 0 0 {name=l122 sig_type=std_logic lab=vss}
T {about 20 um of wire} 540 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 880 0 0 {name=Cw_dtop m=1 value=2f}
C {devices/lab_pin.sym} 800 850 0 0 {name=l123 sig_type=std_logic lab=dtop}
C {devices/lab_pin.sym} 800 910 0 0 {name=l124 sig_type=std_logic lab=vss}
T {about 20 um of wire} 740 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 880 0 0 {name=Cw_dbot m=1 value=2f}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l125 sig_type=std_logic lab=dbot}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l126 sig_type=std_logic lab=vss}
T {about 20 um of wire} 940 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 880 0 0 {name=Cw_tap_high m=1 value=2f}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l127 sig_type=std_logic lab=tap_high}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l128 sig_type=std_logic lab=vss}
T {about 20 um of wire} 1140 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 880 0 0 {name=Cw_tap_mid m=1 value=2f}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l129 sig_type=std_logic lab=tap_mid}
C {devices/lab_pin.sym} 1400 910 0 0 {name=l130 sig_type=std_logic lab=vss}
T {about 20 um of wire} 1340 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw_tap_low m=1 value=2f}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l131 sig_type=std_logic lab=tap_low}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l132 sig_type=std_logic lab=vss}
T {about 20 um of wire} -60 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cw_sel_a m=1 value=2f}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l133 sig_type=std_logic lab=sel_a}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l134 sig_type=std_logic lab=vss}
T {about 20 um of wire} 140 1150 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cw_sel_b m=1 value=2f}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l135 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l136 sig_type=std_logic lab=vss}
T {about 20 um of wire} 340 1150 0 0 0.2 0.2 {}
