v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta_bias} 0 -700 0 0 0.5 0.5 {}
T {Beta multiplier of res_high_po with start-up. Five 20 uA sinks.} 0 -640 0 0 0.3 0.3 {}
C {opin.sym} -300 -500 0 0 {name=p1 lab=bias_line}
C {opin.sym} -300 -460 0 0 {name=p2 lab=bias_indicator}
C {opin.sym} -300 -420 0 0 {name=p3 lab=bias_converter}
C {opin.sym} -300 -380 0 0 {name=p4 lab=bias_output}
C {opin.sym} -300 -340 0 0 {name=p7 lab=bias_ring}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M3
W=20
L=1
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -370 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -400 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {wide for low overdrive} 140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4
W=20
L=1
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -370 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -400 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {matches M3} 440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M1
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 80 -200 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 -170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {low overdrive for 0.3 V compliance} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2
W=64
L=2
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -200 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -170 0 0 {name=l21 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {four fingers of M1, K = 4} 440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -50 0 0 {name=R1
W=1
L=9.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -80 0 0 {name=l23 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 -20 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -50 0 0 {name=l25 sig_type=std_logic lab=vss}
T {sets the 20 uA} 450 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5
W=0.42
L=20
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -370 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 720 -400 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 740 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M6
W=1
L=1
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 0 {name=l30 sig_type=std_logic lab=start}
C {lab_pin.sym} 680 -200 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {clears start once running} 740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M7
W=0.42
L=1
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -200 0 0 {name=l35 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {kicks vbp low at power-up} 1040 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M8
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 0 {name=l38 sig_type=std_logic lab=bias_line}
C {lab_pin.sym} 80 100 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 120 130 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l41 sig_type=std_logic lab=vss}
T {1:1 copy of M1} 140 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M9
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l42 sig_type=std_logic lab=bias_indicator}
C {lab_pin.sym} 380 100 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 130 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l45 sig_type=std_logic lab=vss}
T {1:1 copy of M1} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M10
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 0 {name=l46 sig_type=std_logic lab=bias_converter}
C {lab_pin.sym} 680 100 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 130 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l49 sig_type=std_logic lab=vss}
T {1:1 copy of M1} 740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M11
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 0 {name=l50 sig_type=std_logic lab=bias_output}
C {lab_pin.sym} 980 100 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 130 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l53 sig_type=std_logic lab=vss}
T {1:1 copy of M1} 1040 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 350 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 320 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 380 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 250 350 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 250 320 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 250 380 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 350 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 320 0 0 {name=l58 sig_type=std_logic lab=vr}
C {lab_pin.sym} 400 380 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/capa.sym} 550 350 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 550 320 0 0 {name=l60 sig_type=std_logic lab=start}
C {lab_pin.sym} 550 380 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 350 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 320 0 0 {name=l62 sig_type=std_logic lab=bias_line}
C {lab_pin.sym} 700 380 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 350 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 320 0 0 {name=l64 sig_type=std_logic lab=bias_indicator}
C {lab_pin.sym} 850 380 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 350 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 320 0 0 {name=l66 sig_type=std_logic lab=bias_converter}
C {lab_pin.sym} 1000 380 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1150 350 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1150 320 0 0 {name=l68 sig_type=std_logic lab=bias_output}
C {lab_pin.sym} 1150 380 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M12
W=16
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 70 0 0 {name=l70 sig_type=std_logic lab=bias_ring}
C {lab_pin.sym} 1280 100 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 130 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l73 sig_type=std_logic lab=vss}
T {1:1 copy of M1, ring reference} 1340 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 350 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 320 0 0 {name=l74 sig_type=std_logic lab=bias_ring}
C {lab_pin.sym} 1300 380 0 0 {name=l75 sig_type=std_logic lab=vss}
T {Estimated wire loads} 100 280 0 0 0.2 0.2 {}
