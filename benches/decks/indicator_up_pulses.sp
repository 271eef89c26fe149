* lock_indicator with pulses on up and dn held low, and force_wide high until preset
* up carries pulses of duty percent at 1/period from duty_start, as many as pulses, through a
* kit inverter pair. dn and force_wide come through 300 Ohm alone, which saves eight devices
* in every run. beta_bias feeds the indicator, and a kit pfet diode on each other output,
* each through an ammeter. The bench reads when wide falls or rises, and the bias currents.
.param supply=1.8
.param period=4n
.param edge=50p
.param duty=6
.param duty_start=20n
.param pulses=245
.param preset=20n

vsupply vdd 0 {supply}

* beta_bias with a kit pfet diode on each output but the indicator's, which feeds lock_indicator
xbias line_bias indicator_bias converter_bias output_bias ring_bias vdd 0 beta_bias
vline line_bias line_load 0
xline_load line_load line_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vindicator indicator_bias indicator_in 0
vconverter converter_bias converter_load 0
xconverter_load converter_load converter_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
voutput output_bias output_load 0
xoutput_load output_load output_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vring ring_bias ring_load 0
xring_load ring_load ring_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* up pulses through 300 Ohm and a kit inverter pair, about 50 ps edges
vup_source up_source 0 pulse(0 {supply} {duty_start} {edge} {edge} {duty/100*period-edge}
+ {period} {pulses})
rup_driver up_source up_driver_in 300
xup_driverap up_driver_mid up_driver_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xup_driveran up_driver_mid up_driver_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xup_driverbp up up_driver_mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xup_driverbn up up_driver_mid 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* dn held low
vdn_source dn_source 0 0
rdn_source dn_source dn 300

* force_wide high until preset, then low over two edges
vforce_source force_source 0 pwl(0 {supply} {preset} {supply} {preset+2*edge} 0)
rforce_source force_source force_wide 300

xindicator up dn force_wide indicator_in wide vdd 0 lock_indicator

* next stage's input
xwide_loadp wide_b wide vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xwide_loadn wide_b wide 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
