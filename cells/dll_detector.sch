v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=reference}
C {ipin.sym} -200 40 0 0 {name=p2 lab=feedback}
C {ipin.sym} -200 80 0 0 {name=p3 lab=hold}
C {opin.sym} -200 120 0 0 {name=p4 lab=early}
C {opin.sym} -200 160 0 0 {name=p5 lab=late}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNRC L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=r_clock_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=reference}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference flop} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPRC L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l6 sig_type=std_logic lab=reference}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=r_clock_b}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MPRMa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l9 sig_type=std_logic lab=rm_stack1}
C {lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 940 30 0 1 {name=l11 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPRMb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l14 sig_type=std_logic lab=r_master_b}
C {lab_pin.sym} 1300 30 0 1 {name=l15 sig_type=std_logic lab=rm_stack1}
C {lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=MNRMa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l17 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 1660 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNRMb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=r_master_b}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPRNa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l25 sig_type=std_logic lab=rn_stack1}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=r_clock_b}
C {lab_pin.sym} 220 230 0 1 {name=l27 sig_type=std_logic lab=r_master_b}
C {lab_pin.sym} 220 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MPRNb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l30 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 580 230 0 1 {name=l31 sig_type=std_logic lab=rn_stack1}
C {lab_pin.sym} 580 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNRNa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=r_master_b}
C {lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=r_clock_b}
C {lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNRNb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l37 sig_type=std_logic lab=r_master_b}
C {lab_pin.sym} 1260 200 0 0 {name=l38 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 1300 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 200 0 0 {name=MNRSa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l41 sig_type=std_logic lab=r_q_b}
C {lab_pin.sym} 1620 200 0 0 {name=l42 sig_type=std_logic lab=reference}
C {lab_pin.sym} 1660 230 0 1 {name=l43 sig_type=std_logic lab=rs_stack}
C {lab_pin.sym} 1660 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNRSb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 sig_type=std_logic lab=rs_stack}
C {lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 2020 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNRSc L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l49 sig_type=std_logic lab=r_q_b}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 220 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 400 0 0 {name=MPRSa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=reference}
C {lab_pin.sym} 580 430 0 1 {name=l55 sig_type=std_logic lab=rs_pull}
C {lab_pin.sym} 580 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=MPRSb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 400 0 0 {name=l58 sig_type=std_logic lab=r_master}
C {lab_pin.sym} 940 430 0 1 {name=l59 sig_type=std_logic lab=rs_pull}
C {lab_pin.sym} 940 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 400 0 0 {name=MPRSc L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l61 sig_type=std_logic lab=rs_pull}
C {lab_pin.sym} 1260 400 0 0 {name=l62 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 1300 430 0 1 {name=l63 sig_type=std_logic lab=r_q_b}
C {lab_pin.sym} 1300 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 400 0 0 {name=MPRQa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 370 0 1 {name=l65 sig_type=std_logic lab=rq_stack1}
C {lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 1660 430 0 1 {name=l67 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 1660 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MPRQb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=r_q_b}
C {lab_pin.sym} 2020 430 0 1 {name=l71 sig_type=std_logic lab=rq_stack1}
C {lab_pin.sym} 2020 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNRQa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l73 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 220 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MNRQb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l77 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 540 600 0 0 {name=l78 sig_type=std_logic lab=r_q_b}
C {lab_pin.sym} 580 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MNFC L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l81 sig_type=std_logic lab=f_clock_b}
C {lab_pin.sym} 900 600 0 0 {name=l82 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 940 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {feedback flop} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 600 0 0 {name=MPFC L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l86 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1300 630 0 1 {name=l87 sig_type=std_logic lab=f_clock_b}
C {lab_pin.sym} 1300 600 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MPFMa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l89 sig_type=std_logic lab=fm_stack1}
C {lab_pin.sym} 1620 600 0 0 {name=l90 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 1660 630 0 1 {name=l91 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 1660 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPFMb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=f_master_b}
C {lab_pin.sym} 2020 630 0 1 {name=l95 sig_type=std_logic lab=fm_stack1}
C {lab_pin.sym} 2020 600 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNFMa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l97 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 220 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=MNFMb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l101 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 540 800 0 0 {name=l102 sig_type=std_logic lab=f_master_b}
C {lab_pin.sym} 580 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 800 0 0 {name=MPFNa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l105 sig_type=std_logic lab=fn_stack1}
C {lab_pin.sym} 900 800 0 0 {name=l106 sig_type=std_logic lab=f_clock_b}
C {lab_pin.sym} 940 830 0 1 {name=l107 sig_type=std_logic lab=f_master_b}
C {lab_pin.sym} 940 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 800 0 0 {name=MPFNb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 800 0 0 {name=l110 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 1300 830 0 1 {name=l111 sig_type=std_logic lab=fn_stack1}
C {lab_pin.sym} 1300 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 800 0 0 {name=MNFNa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 1 {name=l113 sig_type=std_logic lab=f_master_b}
C {lab_pin.sym} 1620 800 0 0 {name=l114 sig_type=std_logic lab=f_clock_b}
C {lab_pin.sym} 1660 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 800 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNFNb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l117 sig_type=std_logic lab=f_master_b}
C {lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 2020 830 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNFSa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l121 sig_type=std_logic lab=f_q_b}
C {lab_pin.sym} 180 1000 0 0 {name=l122 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 220 1030 0 1 {name=l123 sig_type=std_logic lab=fs_stack}
C {lab_pin.sym} 220 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=MNFSb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l125 sig_type=std_logic lab=fs_stack}
C {lab_pin.sym} 540 1000 0 0 {name=l126 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 580 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNFSc L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l129 sig_type=std_logic lab=f_q_b}
C {lab_pin.sym} 900 1000 0 0 {name=l130 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 940 1030 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1000 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1000 0 0 {name=MPFSa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1000 0 0 {name=l134 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1300 1030 0 1 {name=l135 sig_type=std_logic lab=fs_pull}
C {lab_pin.sym} 1300 1000 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1000 0 0 {name=MPFSb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 970 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l138 sig_type=std_logic lab=f_master}
C {lab_pin.sym} 1660 1030 0 1 {name=l139 sig_type=std_logic lab=fs_pull}
C {lab_pin.sym} 1660 1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPFSc L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l141 sig_type=std_logic lab=fs_pull}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 sig_type=std_logic lab=f_q_b}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPFQa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l145 sig_type=std_logic lab=fq_stack1}
C {lab_pin.sym} 180 1200 0 0 {name=l146 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 220 1230 0 1 {name=l147 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 220 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=MPFQb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1170 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1200 0 0 {name=l150 sig_type=std_logic lab=f_q_b}
C {lab_pin.sym} 580 1230 0 1 {name=l151 sig_type=std_logic lab=fq_stack1}
C {lab_pin.sym} 580 1200 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=MNFQa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l153 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 900 1200 0 0 {name=l154 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 940 1230 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MNFQb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l157 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 1260 1200 0 0 {name=l158 sig_type=std_logic lab=f_q_b}
C {lab_pin.sym} 1300 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1200 0 0 {name=MNAC L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 1 {name=l161 sig_type=std_logic lab=a_clock_b}
C {lab_pin.sym} 1620 1200 0 0 {name=l162 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1660 1230 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {arms on first line edge} 1600 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPAC L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2020 1230 0 1 {name=l167 sig_type=std_logic lab=a_clock_b}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPAMa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l169 sig_type=std_logic lab=am_stack1}
C {lab_pin.sym} 180 1400 0 0 {name=l170 sig_type=std_logic lab=hold}
C {lab_pin.sym} 220 1430 0 1 {name=l171 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 220 1400 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 1400 0 0 {name=MPAMb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l174 sig_type=std_logic lab=a_master_b}
C {lab_pin.sym} 580 1430 0 1 {name=l175 sig_type=std_logic lab=am_stack1}
C {lab_pin.sym} 580 1400 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 1400 0 0 {name=MNAMa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1370 0 1 {name=l177 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 900 1400 0 0 {name=l178 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 1430 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=MNAMb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l181 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 1260 1400 0 0 {name=l182 sig_type=std_logic lab=a_master_b}
C {lab_pin.sym} 1300 1430 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1400 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1400 0 0 {name=MPANa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1370 0 1 {name=l185 sig_type=std_logic lab=an_stack1}
C {lab_pin.sym} 1620 1400 0 0 {name=l186 sig_type=std_logic lab=a_clock_b}
C {lab_pin.sym} 1660 1430 0 1 {name=l187 sig_type=std_logic lab=a_master_b}
C {lab_pin.sym} 1660 1400 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MPANb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l190 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 2020 1430 0 1 {name=l191 sig_type=std_logic lab=an_stack1}
C {lab_pin.sym} 2020 1400 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MNANa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l193 sig_type=std_logic lab=a_master_b}
C {lab_pin.sym} 180 1600 0 0 {name=l194 sig_type=std_logic lab=a_clock_b}
C {lab_pin.sym} 220 1630 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1600 0 0 {name=MNANb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l197 sig_type=std_logic lab=a_master_b}
C {lab_pin.sym} 540 1600 0 0 {name=l198 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 580 1630 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1600 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1600 0 0 {name=MNASa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1570 0 1 {name=l201 sig_type=std_logic lab=a_q_b}
C {lab_pin.sym} 900 1600 0 0 {name=l202 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 940 1630 0 1 {name=l203 sig_type=std_logic lab=as_stack}
C {lab_pin.sym} 940 1600 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=MNASb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l205 sig_type=std_logic lab=as_stack}
C {lab_pin.sym} 1260 1600 0 0 {name=l206 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 1300 1630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1600 0 0 {name=MNASc L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1570 0 1 {name=l209 sig_type=std_logic lab=a_q_b}
C {lab_pin.sym} 1620 1600 0 0 {name=l210 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1660 1630 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPASa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1600 0 0 {name=l214 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2020 1630 0 1 {name=l215 sig_type=std_logic lab=as_pull}
C {lab_pin.sym} 2020 1600 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPASb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l218 sig_type=std_logic lab=a_master}
C {lab_pin.sym} 220 1830 0 1 {name=l219 sig_type=std_logic lab=as_pull}
C {lab_pin.sym} 220 1800 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 1800 0 0 {name=MPASc L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1770 0 1 {name=l221 sig_type=std_logic lab=as_pull}
C {lab_pin.sym} 540 1800 0 0 {name=l222 sig_type=std_logic lab=armed}
C {lab_pin.sym} 580 1830 0 1 {name=l223 sig_type=std_logic lab=a_q_b}
C {lab_pin.sym} 580 1800 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 1800 0 0 {name=MPAQa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1770 0 1 {name=l225 sig_type=std_logic lab=aq_stack1}
C {lab_pin.sym} 900 1800 0 0 {name=l226 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 1830 0 1 {name=l227 sig_type=std_logic lab=armed}
C {lab_pin.sym} 940 1800 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1800 0 0 {name=MPAQb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1800 0 0 {name=l230 sig_type=std_logic lab=a_q_b}
C {lab_pin.sym} 1300 1830 0 1 {name=l231 sig_type=std_logic lab=aq_stack1}
C {lab_pin.sym} 1300 1800 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1800 0 0 {name=MNAQa L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1770 0 1 {name=l233 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1620 1800 0 0 {name=l234 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1660 1830 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1800 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MNAQb L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l237 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1980 1800 0 0 {name=l238 sig_type=std_logic lab=a_q_b}
C {lab_pin.sym} 2020 1830 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MNBOTHa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l241 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 180 2000 0 0 {name=l242 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 220 2030 0 1 {name=l243 sig_type=std_logic lab=both_stack1}
C {lab_pin.sym} 220 2000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {both seen} 160 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 2000 0 0 {name=MNBOTHb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1970 0 1 {name=l245 sig_type=std_logic lab=both_stack1}
C {lab_pin.sym} 540 2000 0 0 {name=l246 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 580 2030 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2000 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 2000 0 0 {name=MPBOTHa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1970 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2000 0 0 {name=l250 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 940 2030 0 1 {name=l251 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 940 2000 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2000 0 0 {name=MPBOTHb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1970 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2000 0 0 {name=l254 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 1300 2030 0 1 {name=l255 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1300 2000 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2000 0 0 {name=MND1 L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1970 0 1 {name=l257 sig_type=std_logic lab=both_delayed}
C {lab_pin.sym} 1620 2000 0 0 {name=l258 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 1660 2030 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 1 {name=l260 sig_type=std_logic lab=vss}
T {long L for reset delay} 1600 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2020 2030 0 1 {name=l263 sig_type=std_logic lab=both_delayed}
C {lab_pin.sym} 2020 2000 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MND2 L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l265 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 180 2200 0 0 {name=l266 sig_type=std_logic lab=both_delayed}
C {lab_pin.sym} 220 2230 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 2200 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2170 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2200 0 0 {name=l270 sig_type=std_logic lab=both_delayed}
C {lab_pin.sym} 580 2230 0 1 {name=l271 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 580 2200 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 2200 0 0 {name=MNH L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2170 0 1 {name=l273 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 900 2200 0 0 {name=l274 sig_type=std_logic lab=hold}
C {lab_pin.sym} 940 2230 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2200 0 1 {name=l276 sig_type=std_logic lab=vss}
T {hold input} 880 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2200 0 0 {name=MPH L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2200 0 0 {name=l278 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1300 2230 0 1 {name=l279 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1300 2200 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2200 0 0 {name=MNRRa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2170 0 1 {name=l281 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 1620 2200 0 0 {name=l282 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1660 2230 0 1 {name=l283 sig_type=std_logic lab=rr_stack1}
C {lab_pin.sym} 1660 2200 0 1 {name=l284 sig_type=std_logic lab=vss}
T {masked until armed} 1600 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2200 0 0 {name=MNRRb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l285 sig_type=std_logic lab=rr_stack1}
C {lab_pin.sym} 1980 2200 0 0 {name=l286 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2020 2230 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2200 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPRRa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 2400 0 0 {name=l290 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 220 2430 0 1 {name=l291 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 220 2400 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 2400 0 0 {name=MPRRb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2370 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l294 sig_type=std_logic lab=armed}
C {lab_pin.sym} 580 2430 0 1 {name=l295 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 580 2400 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 2400 0 0 {name=MNRFa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2370 0 1 {name=l297 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 900 2400 0 0 {name=l298 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 940 2430 0 1 {name=l299 sig_type=std_logic lab=rf_stack1}
C {lab_pin.sym} 940 2400 0 1 {name=l300 sig_type=std_logic lab=vss}
T {cleared in hold} 880 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2400 0 0 {name=MNRFb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l301 sig_type=std_logic lab=rf_stack1}
C {lab_pin.sym} 1260 2400 0 0 {name=l302 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1300 2430 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2400 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2400 0 0 {name=MPRFa L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2400 0 0 {name=l306 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1660 2430 0 1 {name=l307 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 1660 2400 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MPRFb L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l310 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2020 2430 0 1 {name=l311 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 2020 2400 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2600 0 0 {name=MNOE1 L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l313 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 180 2600 0 0 {name=l314 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 220 2630 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2600 0 1 {name=l316 sig_type=std_logic lab=vss}
T {output buffers} 160 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2600 0 0 {name=MPOE1 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2570 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2600 0 0 {name=l318 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 580 2630 0 1 {name=l319 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 580 2600 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 2600 0 0 {name=MNOE2 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2570 0 1 {name=l321 sig_type=std_logic lab=early}
C {lab_pin.sym} 900 2600 0 0 {name=l322 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 940 2630 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2600 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2600 0 0 {name=MPOE2 L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 2600 0 0 {name=l326 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1300 2630 0 1 {name=l327 sig_type=std_logic lab=early}
C {lab_pin.sym} 1300 2600 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2600 0 0 {name=MNOL1 L=0.15 W=0.42 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2570 0 1 {name=l329 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1620 2600 0 0 {name=l330 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 1660 2630 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2600 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2600 0 0 {name=MPOL1 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 2600 0 0 {name=l334 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 2020 2630 0 1 {name=l335 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2020 2600 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MNOL2 L=0.15 W=0.84 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l337 sig_type=std_logic lab=late}
C {lab_pin.sym} 180 2800 0 0 {name=l338 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 220 2830 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2800 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 2800 0 0 {name=MPOL2 L=0.15 W=1.68 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2770 0 1 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2800 0 0 {name=l342 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 580 2830 0 1 {name=l343 sig_type=std_logic lab=late}
C {lab_pin.sym} 580 2800 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {capa.sym} 920 2800 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 2770 0 1 {name=l345 sig_type=std_logic lab=reference_seen}
C {lab_pin.sym} 920 2830 0 1 {name=l346 sig_type=std_logic lab=vss}
T {local} 880 2845 0 0 0.2 0.2 {}
C {capa.sym} 1280 2800 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 2770 0 1 {name=l347 sig_type=std_logic lab=feedback_seen}
C {lab_pin.sym} 1280 2830 0 1 {name=l348 sig_type=std_logic lab=vss}
C {capa.sym} 1640 2800 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 2770 0 1 {name=l349 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1640 2830 0 1 {name=l350 sig_type=std_logic lab=vss}
C {capa.sym} 2000 2800 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 2770 0 1 {name=l351 sig_type=std_logic lab=both_b}
C {lab_pin.sym} 2000 2830 0 1 {name=l352 sig_type=std_logic lab=vss}
C {capa.sym} 200 3000 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 2970 0 1 {name=l353 sig_type=std_logic lab=both_delayed}
C {lab_pin.sym} 200 3030 0 1 {name=l354 sig_type=std_logic lab=vss}
C {capa.sym} 560 3000 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 560 2970 0 1 {name=l355 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 560 3030 0 1 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 920 3000 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 2970 0 1 {name=l357 sig_type=std_logic lab=reset_reference}
C {lab_pin.sym} 920 3030 0 1 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 1280 3000 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 2970 0 1 {name=l359 sig_type=std_logic lab=reset_feedback}
C {lab_pin.sym} 1280 3030 0 1 {name=l360 sig_type=std_logic lab=vss}
C {capa.sym} 1640 3000 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 2970 0 1 {name=l361 sig_type=std_logic lab=early}
C {lab_pin.sym} 1640 3030 0 1 {name=l362 sig_type=std_logic lab=vss}
T {to pump} 1600 3045 0 0 0.2 0.2 {}
C {capa.sym} 2000 3000 0 0 {name=Cw10 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 2970 0 1 {name=l363 sig_type=std_logic lab=late}
C {lab_pin.sym} 2000 3030 0 1 {name=l364 sig_type=std_logic lab=vss}
