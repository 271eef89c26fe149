v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lock_indicator} 0 -900 0 0 0.5 0.5 {}
T {Pumped capacitor and Schmitt trigger. wide is high in acquisition.} 0 -840 0 0 0.3 0.3 {}
T {The charge current is steered, and the discharge current flows all the time,} 0 -800 0 0 0.25 0.25 {}
T {so the net current is Ich - Idis while up or dn is high and -Idis otherwise.} 0 -770 0 0 0.25 0.25 {}
T {Idis = Ich/5 while wide and 2 Ich/5 while narrow gives the 20 % and 40 % duty thresholds.} 0 -740 0 0 0.25 0.25 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=force_wide}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=ibias}
C {opin.sym} -300 -440 0 0 {name=p5 lab=wide}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=M1
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -630 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -600 0 0 {name=l9 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 -570 0 0 {name=l10 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 120 -600 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {series pair, 2x width} 140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M2
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 0 {name=l12 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 80 -500 0 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 120 -470 0 0 {name=l14 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 120 -500 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {series pair, 2x width} 140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=M3
W=1
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -410 0 0 {name=l16 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 80 -380 0 0 {name=l17 sig_type=std_logic lab=up}
C {lab_pin.sym} 120 -350 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -380 0 0 {name=l19 sig_type=std_logic lab=vss}
T {minimum load on the PFD} 140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=M4
W=1
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -410 0 0 {name=l20 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 280 -380 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 -350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -380 0 0 {name=l23 sig_type=std_logic lab=vss}
T {minimum load on the PFD} 340 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=M5
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -630 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -600 0 0 {name=l25 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 520 -570 0 0 {name=l26 sig_type=std_logic lab=charge}
C {lab_pin.sym} 520 -600 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {balanced inverter} 540 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=M6
W=1
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -510 0 0 {name=l28 sig_type=std_logic lab=charge}
C {lab_pin.sym} 480 -480 0 0 {name=l29 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 520 -450 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -480 0 0 {name=l31 sig_type=std_logic lab=vss}
T {balanced inverter} 540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M7
W=8
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -630 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -570 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -600 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {diode for the 20 uA sink} 840 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=M8
W=8
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -630 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -600 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -570 0 0 {name=l38 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1120 -600 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {1:1 copy of M7} 1140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=M9
W=10
L=4
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -480 0 0 {name=l40 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1080 -450 0 0 {name=l41 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1120 -420 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -450 0 0 {name=l43 sig_type=std_logic lab=vss}
T {five unit fingers, long L} 1140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M10
W=8
L=2
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -630 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 -570 0 0 {name=l46 sig_type=std_logic lab=source}
C {lab_pin.sym} 1420 -600 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {Ich = 20 uA} 1440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=M11
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -480 0 0 {name=l48 sig_type=std_logic lab=source}
C {lab_pin.sym} 1380 -450 0 0 {name=l49 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 1420 -420 0 0 {name=l50 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1420 -450 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {steers Ich onto cap} 1440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -450 0 0 {name=M12
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -480 0 0 {name=l52 sig_type=std_logic lab=source}
C {lab_pin.sym} 1680 -450 0 0 {name=l53 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1720 -420 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -450 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {dumps Ich, same size} 1740 -470 0 0 0.2 0.2 {}
T {Both steering devices stay saturated while cap is near the Schmitt thresholds,} 1400 -330 0 0 0.2 0.2 {}
T {so source does not move and no charge is shared there.} 1400 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M13
W=2
L=4
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -180 0 0 {name=l56 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1380 -150 0 0 {name=l57 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1420 -120 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -150 0 0 {name=l59 sig_type=std_logic lab=vss}
T {unit, Ich/5 always} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=M14
W=1
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -280 0 0 {name=l60 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1680 -250 0 0 {name=l61 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1720 -220 0 0 {name=l62 sig_type=std_logic lab=extra}
C {lab_pin.sym} 1720 -250 0 0 {name=l63 sig_type=std_logic lab=vss}
T {enables the narrow share} 1740 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=M15
W=2
L=4
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -180 0 0 {name=l64 sig_type=std_logic lab=extra}
C {lab_pin.sym} 1680 -150 0 0 {name=l65 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1720 -120 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -150 0 0 {name=l67 sig_type=std_logic lab=vss}
T {unit, Ich/5 narrow} 1740 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M16
W=1
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -180 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -150 0 0 {name=l69 sig_type=std_logic lab=force_wide}
C {lab_pin.sym} 120 -120 0 0 {name=l70 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 120 -150 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {preset inverter} 140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -30 0 0 {name=M17
W=0.5
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 -60 0 0 {name=l72 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 80 -30 0 0 {name=l73 sig_type=std_logic lab=force_wide}
C {lab_pin.sym} 120 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l75 sig_type=std_logic lab=vss}
T {preset inverter} 140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M18
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -180 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -150 0 0 {name=l77 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 420 -120 0 0 {name=l78 sig_type=std_logic lab=cap}
C {lab_pin.sym} 420 -150 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {fast preset} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l80 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1100 -120 0 0 {name=l81 sig_type=std_logic lab=vss}
T {0.45 pF sets the dwell} 1130 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 150 0 0 {name=M19
W=1
L=0.3
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 120 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 150 0 0 {name=l83 sig_type=std_logic lab=cap}
C {lab_pin.sym} 120 180 0 0 {name=l84 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 120 150 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {sets VL with M21} 140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 270 0 0 {name=M20
W=1
L=0.3
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 240 0 0 {name=l86 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 80 270 0 0 {name=l87 sig_type=std_logic lab=cap}
C {lab_pin.sym} 120 300 0 0 {name=l88 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 120 270 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {sets VL with M21} 140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 210 0 0 {name=M21
W=0.42
L=0.3
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 180 0 0 {name=l90 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 380 210 0 0 {name=l91 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 420 240 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 210 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {weak feedback sets VL} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 510 0 0 {name=M22
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 480 0 0 {name=l94 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 80 510 0 0 {name=l95 sig_type=std_logic lab=cap}
C {lab_pin.sym} 120 540 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 510 0 0 {name=l97 sig_type=std_logic lab=vss}
T {strong, sets a low VH} 140 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 390 0 0 {name=M23
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 360 0 0 {name=l98 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 80 390 0 0 {name=l99 sig_type=std_logic lab=cap}
C {lab_pin.sym} 120 420 0 0 {name=l100 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 120 390 0 0 {name=l101 sig_type=std_logic lab=vss}
T {strong, sets a low VH} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M24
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
C {lab_pin.sym} 420 420 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 450 0 0 {name=l103 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 420 480 0 0 {name=l104 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 420 450 0 0 {name=l105 sig_type=std_logic lab=vss}
T {weak feedback} 440 430 0 0 0.2 0.2 {}
T {Both thresholds sit low, where the charge steering is clean.} 100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 210 0 0 {name=M25
W=4
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 180 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 210 0 0 {name=l107 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 720 240 0 0 {name=l108 sig_type=std_logic lab=wide}
C {lab_pin.sym} 720 210 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {drives the loop switches} 740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 330 0 0 {name=M26
W=2
L=0.15
nf=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 300 0 0 {name=l110 sig_type=std_logic lab=wide}
C {lab_pin.sym} 680 330 0 0 {name=l111 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 720 360 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 330 0 0 {name=l113 sig_type=std_logic lab=vss}
T {drives the loop switches} 740 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 250 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 220 0 0 {name=l114 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1000 280 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 250 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 220 0 0 {name=l116 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 1120 280 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 250 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 220 0 0 {name=l118 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1240 280 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 250 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 220 0 0 {name=l120 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1360 280 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 250 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 220 0 0 {name=l122 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1480 280 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 250 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 220 0 0 {name=l124 sig_type=std_logic lab=source}
C {lab_pin.sym} 1600 280 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1720 250 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1720 220 0 0 {name=l126 sig_type=std_logic lab=cap}
C {lab_pin.sym} 1720 280 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 400 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=l128 sig_type=std_logic lab=extra}
C {lab_pin.sym} 1000 430 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 400 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 370 0 0 {name=l130 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1120 430 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1240 400 0 0 {name=Cw10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 370 0 0 {name=l132 sig_type=std_logic lab=schmitt_p}
C {lab_pin.sym} 1240 430 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1360 400 0 0 {name=Cw11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 370 0 0 {name=l134 sig_type=std_logic lab=schmitt_n}
C {lab_pin.sym} 1360 430 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 400 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1480 370 0 0 {name=l136 sig_type=std_logic lab=narrow}
C {lab_pin.sym} 1480 430 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 400 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 0 {name=l138 sig_type=std_logic lab=wide}
C {lab_pin.sym} 1600 430 0 0 {name=l139 sig_type=std_logic lab=vss}
T {Estimated wire loads} 1000 180 0 0 0.2 0.2 {}
