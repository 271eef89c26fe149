* Reference side of the koulock top: ref_buffer, delay_line, edge_combiner and ref_retimer.
* Nets and instance names are the top's. The bench adds the loads of the top (reference_loads.sp,
* or capacitors of the same charge), the reference source that drives ref_in, and the .control block.
.param supply=1.8
.param hold_release=50n

vsupply vdd 0 {supply}

* line held at minimum delay until hold_release, or free from the start when it is 0
* The 1 ps floor keeps the time points rising when hold_release is 0.
vhold dll_hold 0 pwl(0 {hold_release > 0 ? supply : 0} {max(hold_release, 1p)} {hold_release > 0 ? supply : 0}
+ {max(hold_release, 1p) + 100p} 0)

* 20 uA line bias from a kit nfet mirror, sized as beta_bias's output
ireference vdd bias_reference 20u
xbias_diode bias_reference bias_reference 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58
+ ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1
xbias_sink bias_line bias_reference 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58
+ ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1

* reference, delay line and combined clock
xref_buffer ref_in ref_clk vdd 0 ref_buffer
xline ref_clk dll_hold bias_line ref_clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 vdd 0 delay_line
xcombiner ref_clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ combined vdd 0 edge_combiner
xretimer combined tap15 ref_retimed vdd 0 ref_retimer

* pin load
cref_clk ref_clk 0 5f
