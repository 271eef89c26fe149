* lock_indicator preset wide, handed over at a low duty on dn, then returned to wide at a high duty on up
* dn carries pulses of low_duty percent from preset, as many as low_pulses, and up carries
* pulses of high_duty percent from high_start until the end. Both come through 300 Ohm alone.
* force_wide is high until preset. The bench reads the capacitor where wide falls and rises.
.param supply=1.8
.param period=4n
.param edge=50p
.param low_duty=6
.param low_pulses=100
.param high_duty=50
.param high_start=420n
.param high_pulses=100
.param preset=20n

vsupply vdd 0 {supply}

* beta_bias with a kit pfet diode on each output but the indicator's
xbias line_bias indicator_bias converter_bias output_bias ring_bias vdd 0 beta_bias
xline_load line_bias line_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xconverter_load converter_bias converter_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xoutput_load output_bias output_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xring_load ring_bias ring_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* low duty on dn from preset
vdn_source dn_source 0 pulse(0 {supply} {preset} {edge} {edge} {low_duty/100*period-edge}
+ {period} {low_pulses})
rdn_source dn_source dn 300

* high duty on up from high_start
vup_source up_source 0 pulse(0 {supply} {high_start} {edge} {edge} {high_duty/100*period-edge}
+ {period} {high_pulses})
rup_source up_source up 300

* force_wide high until preset, then low over two edges
vforce_source force_source 0 pwl(0 {supply} {preset} {supply} {preset+2*edge} 0)
rforce_source force_source force_wide 300

xindicator up dn force_wide indicator_bias wide vdd 0 lock_indicator

* next stage's input
xwide_loadp wide_b wide vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xwide_loadn wide_b wide 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
