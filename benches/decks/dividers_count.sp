* Frequency count of monitor_divider through tspc_prescaler at divide by 4
* The clock and the reference come through kit inverter pairs. The prescaler drives divider8,
* monitor_divider and a copy of one PFD input, as in the top. align and wide are high.
* The bench counts monitor_divider's edges in a gate of whole reference periods from the
* reference's first rise at count_start.
.param supply=1.8
.param period=1n
.param reference_period=32n
.param count_start=8n
.param edge=60p

vdd vdd 0 {supply}
vss vss 0 0

* clock through a kit inverter pair
vclk clk_source 0 pulse(0 {supply} 100p {edge} {edge} {period/2-edge} {period})
xclk_firstp clk_mid clk_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_firstn clk_mid clk_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_secondp clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xclk_secondn clk clk_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

* static controls through 300 Ohm: divide by 4, align and wide high
vpsel0 psel0_source 0 0
rpsel0 psel0_source psel0 300
vpsel1 psel1_source 0 {supply}
rpsel1 psel1_source psel1 300
valign align_source 0 {supply}
ralign align_source align 300
vwide wide_source 0 {supply}
rwide wide_source wide 300

* reference through a kit inverter pair
vref ref_source 0 pulse(0 {supply} {count_start} {edge} {edge} {reference_period/2-edge} {reference_period})
xref_firstp ref_mid ref_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_firstn ref_mid ref_source vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_secondp ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xref_secondn ref ref_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

xprescaler clk psel0 psel1 pre vdd vss tspc_prescaler
xdivider pre ref align wide div_out vdd vss divider8
xmonitor pre mon_clk vdd vss monitor_divider

* loads: a copy of one PFD input on pre, the narrow PFD's input, the logic's input
xpfd_widep pfd_wide_n pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xpfd_widen pfd_wide_n pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
cpfd_wide pre 0 2f
cpfd_wide_n pfd_wide_n 0 2f
xpfd_narrowp pfd_narrow_n div_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xpfd_narrown pfd_narrow_n div_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
cpfd_narrow pfd_narrow_n 0 2f
xlogicp logic_n mon_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
xlogicn logic_n mon_clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29'
+ pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
clogic logic_n 0 2f
