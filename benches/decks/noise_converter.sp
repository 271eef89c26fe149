* ring_to_cmos stages at their thresholds, each loaded by tspc_prescaler's clock input
* Each stage in the edge's path has a copy of the cell with the stage's input node driven by a
* bench control source, so that in the operating point the stage's output sits at half supply:
*     v(input) = v(fix) + 100 (v(output) - supply / 2)
* The bench then opens each loop (gain 0) and alters v(fix) to the input's operating value,
* so the noise analyses see the stage at its threshold with a noiseless input.

.param supply=1.8
.param common=1.45

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vhalf half 0 {supply/2}

* converter bias through a kit mirror
* beta_bias feeds it in the top, and its noise through the converter is the budget's beta_bias_delay entry.
ireference vdd bias_reference 20u
xreference bias_reference bias_reference 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xsink_pair ibias_pair bias_reference 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xsink_out ibias_out bias_reference 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58
+ ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* input pair at the ring's crossing, and the output inverter
* The keeper pair between them (ep, en) regenerates, so it has no threshold operating point.
vcommon common 0 {common}
xconverter_pair common common ibias_pair pair_out vdd 0 ring_to_cmos
xload_pair pair_out low high load_pair vdd 0 tspc_prescaler
vfix_converter_out fix_converter_out 0 0.9
econverter_out xconverter_out.en fix_converter_out converter_out half 100
xconverter_out common common ibias_out converter_out vdd 0 ring_to_cmos
xload_out converter_out low high load_out vdd 0 tspc_prescaler

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
