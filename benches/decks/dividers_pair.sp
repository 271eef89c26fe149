* divider8 and ref_retimer on two equal clocks, with the reference on a clock edge
* Clocks, reference and tap15 come through kit inverter pairs, and each output drives a PFD
* input. Both clocks start at clock_start, which the bench delays to skip clock cycles.
* The bench measures divider8's period and, with align and wide high, its realignment to the
* reference, the clock-to-output delay of each flop copy and their mismatch.
.param supply=1.8
.param clock_period=4n
.param reference_period=32n
.param clock_start=1n
.param edge=60p
.param align=0
.param wide=0

vdd vdd 0 {supply}
vss vss 0 0

* divider8's clock through a kit inverter pair
vclk clk_source 0 pulse(0 {supply} {clock_start} {edge} {edge} {clock_period/2-edge} {clock_period})
xclk_firstp clk_mid clk_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_firstn clk_mid clk_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_secondp clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_secondn clk clk_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* ref_retimer's combined clock, the same edges through its own pair
vcombined combined_source 0 pulse(0 {supply} {clock_start} {edge} {edge} {clock_period/2-edge} {clock_period})
xcombined_firstp combined_mid combined_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xcombined_firstn combined_mid combined_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xcombined_secondp combined combined_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xcombined_secondn combined combined_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* reference from 17 ns, in step with the clocks' rising edges
vref ref_source 0 pulse(0 {supply} 17n {edge} {edge} {reference_period/2-edge} {reference_period})
xref_firstp ref_mid ref_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_firstn ref_mid ref_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_secondp ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_secondn ref ref_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* tap15 starts high, falls 2 ns before each reference rise and rises 2 ns before each fall
vtap tap_source 0 pulse({supply} 0 15n {edge} {edge} {reference_period/2-edge} {reference_period})
xtap_firstp tap_mid tap_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xtap_firstn tap_mid tap_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xtap_secondp tap15 tap_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xtap_secondn tap15 tap_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* static controls through 300 Ohm
valign align_source 0 {supply*align}
ralign align_source align 300
vwide wide_source 0 {supply*wide}
rwide wide_source wide 300

xdivider clk ref align wide div_out vdd vss divider8
xretimer combined tap15 ret_out vdd vss ref_retimer

* loads: the narrow PFD's two inputs
xpfd_narrowp pfd_narrow_n div_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xpfd_narrown pfd_narrow_n div_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
cpfd_narrow pfd_narrow_n 0 2f
xpfd_referencep pfd_reference_n ret_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xpfd_referencen pfd_reference_n ret_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29'
+ as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
cpfd_reference pfd_reference_n 0 2f
