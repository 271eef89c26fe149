v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Differential delay cell: band slices biased by vbpb, which carries the tuning by vctl} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vbpb}
C {ipin.sym} -300 240 0 0 {name=p7 lab=sel0}
C {ipin.sym} -300 280 0 0 {name=p8 lab=sel1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=sel2}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MINP L=0.3 W=76 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide pair, node charge for phase noise} 160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MINN L=0.3 W=76 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide pair, node charge for phase noise} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MTAIL L=0.3 W=308 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide, low saturation voltage at 0.7 mA} 800 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MDP L=0.5 W=1.32 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {small diode, sets the high level} 1120 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=MFP L=0.5 W=7.24 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l19 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fixed slice, 2.8 units, band 0 floor} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MS0P L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l23 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {band bit 0, one unit} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 0 0 0 {name=MS1P L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2140 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l27 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {band bit 1, two units} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MS2P L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l29 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2460 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l31 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {band bit 2, four units} 2400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 240 0 0 {name=MDN L=0.5 W=1.32 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 210 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 240 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {small diode, sets the high level} 160 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MFN L=0.5 W=7.24 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 210 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=l39 sig_type=std_logic lab=vbpb}
C {lab_pin.sym} 540 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {fixed slice, 2.8 units, band 0 floor} 480 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 240 0 0 {name=MS0N L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 210 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 240 0 0 {name=l43 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 860 240 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {band bit 0, one unit} 800 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 240 0 0 {name=MS1N L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 210 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 240 0 0 {name=l47 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1180 240 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {band bit 1, two units} 1120 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 240 0 0 {name=MS2N L=0.5 W=2.585 nf=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 210 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 240 0 0 {name=l51 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1500 240 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {band bit 2, four units} 1440 285 0 0 0.2 0.2 {}
T {Slices at L 0.5 keep the gate load on vbpb small, so the tuning reaches them in about a nanosecond.} 0 480 0 0 0.2 0.2 {}
T {The wiring between cells is estimated at the ring's level (ring_oscillator.spice), and the cell's own wiring comes from its extracted layout.} 0 520 0 0 0.2 0.2 {}
