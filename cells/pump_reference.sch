v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -300 0 0 0 {name=p1 lab=bias}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT0 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=dv1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {divider unit, same as R} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RT1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=dv1}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=dv2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {upper divider unit} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RT2 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=dv2}
C {devices/lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=dv3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {upper divider unit} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RT3 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=dv3}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=dv4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {upper divider unit} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RT4 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=dv4}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=dv5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {upper divider unit} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RT5 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 sig_type=std_logic lab=dv5}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=dv6}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {upper divider unit} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RT6 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=dv6}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {upper divider unit} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RB0 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l23 sig_type=std_logic lab=dv8}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {vref = 2/9 vdd} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=RB1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l25 sig_type=std_logic lab=dv8}
C {devices/lab_pin.sym} 0 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=vss}
T {lower divider unit} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 220 0 0 {name=RS0 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 190 0 0 {name=l28 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 200 250 0 0 {name=l29 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 180 220 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Rb = 2 R, matched to R} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 220 0 0 {name=RS1 W=1.41 L=20.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 190 0 0 {name=l31 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 400 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 220 0 0 {name=l33 sig_type=std_logic lab=vss}
T {second unit of Rb} 340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=PT0 L=1 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 250 0 0 {name=l34 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 580 220 0 0 {name=l35 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 620 190 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {amplifier bias diode} 540 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 220 0 0 {name=RTB W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 190 0 0 {name=l38 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 800 250 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {sets about 20 uA} 740 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=PT1 L=1 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 220 0 0 {name=l42 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {tail source} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 220 0 0 {name=PA L=2 W=8 nf=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l45 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l46 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {pair, low input level} 1140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 220 0 0 {name=PB L=2 W=8 nf=1 ad="'8*0.29'" as="'8*0.29'" pd="'2*(8+0.29)'" ps="'2*(8+0.29)'" nrd="'0.29/8'" nrs="'0.29/8'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l49 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l50 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {pair, long L for offset} 1340 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=NA L=4 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l53 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} -20 440 0 0 {name=l54 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 20 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {mirror load} -60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=NB L=4 W=2 nf=1 ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l57 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 180 440 0 0 {name=l58 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 220 470 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 0 {name=l60 sig_type=std_logic lab=vss}
T {long L for gain} 140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 440 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 410 0 0 {name=l61 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 400 470 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {dominant pole} 340 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=PP L=2 W=48 nf=8 ad="'int((8+1)/2)*48/8*0.29'" as="'int((8+2)/2)*48/8*0.29'" pd="'2*int((8+1)/2)*(48/8+0.29)'" ps="'2*int((8+2)/2)*(48/8+0.29)'" nrd="'0.29/48'" nrs="'0.29/48'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l63 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 580 440 0 0 {name=l64 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 620 410 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {40 uA into Rb} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 440 0 0 {name=PM L=2 W=48 nf=8 ad="'int((8+1)/2)*48/8*0.29'" as="'int((8+2)/2)*48/8*0.29'" pd="'2*int((8+1)/2)*(48/8+0.29)'" ps="'2*int((8+2)/2)*(48/8+0.29)'" nrd="'0.29/48'" nrs="'0.29/48'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l67 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 780 440 0 0 {name=l68 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 820 410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {1 to 1 copy} 740 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=NO L=2 W=40 nf=20 ad="'int((20+1)/2)*40/20*0.29'" as="'int((20+2)/2)*40/20*0.29'" pd="'2*int((20+1)/2)*(40/20+0.29)'" ps="'2*int((20+2)/2)*(40/20+0.29)'" nrd="'0.29/40'" nrs="'0.29/40'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l71 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 980 440 0 0 {name=l72 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l74 sig_type=std_logic lab=vss}
T {20 pump units} 940 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 440 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l75 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l76 sig_type=std_logic lab=vss}
T {holds bias against kicks} 1140 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 440 0 0 {name=Cw_vref m=1 value=2f}
C {devices/lab_pin.sym} 1400 410 0 0 {name=l77 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l78 sig_type=std_logic lab=vss}
T {about 20 um of wire} 1340 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=Cw_fb m=1 value=2f}
C {devices/lab_pin.sym} 0 630 0 0 {name=l79 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 0 690 0 0 {name=l80 sig_type=std_logic lab=vss}
T {about 20 um of wire} -60 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 660 0 0 {name=Cw_tb m=1 value=1f}
C {devices/lab_pin.sym} 200 630 0 0 {name=l81 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 200 690 0 0 {name=l82 sig_type=std_logic lab=vss}
T {about 10 um of wire} 140 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 660 0 0 {name=Cw_tail m=1 value=1f}
C {devices/lab_pin.sym} 400 630 0 0 {name=l83 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 690 0 0 {name=l84 sig_type=std_logic lab=vss}
T {about 10 um of wire} 340 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 660 0 0 {name=Cw_oa m=1 value=1f}
C {devices/lab_pin.sym} 600 630 0 0 {name=l85 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 600 690 0 0 {name=l86 sig_type=std_logic lab=vss}
T {about 10 um of wire} 540 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 660 0 0 {name=Cw_oo m=1 value=1f}
C {devices/lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=oo}
C {devices/lab_pin.sym} 800 690 0 0 {name=l88 sig_type=std_logic lab=vss}
T {about 10 um of wire} 740 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 660 0 0 {name=Cw_bias m=1 value=5f}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l89 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l90 sig_type=std_logic lab=vss}
T {about 50 um of wire} 940 710 0 0 0.2 0.2 {}
