* tspc_prescaler stages at their thresholds, clock high (evaluate)
* Each stage in the edge's path has a copy of the cell with the stage's input node driven by a
* bench control source, so that in the operating point the stage's output sits at half supply:
*     v(input) = v(fix) + 100 (v(output) - supply / 2)
* The bench then opens each loop (gain 0) and alters v(fix) to the input's operating value,
* so the noise analyses see the stage at its threshold with a noiseless input.

.param supply=1.8

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vhalf half 0 {supply/2}

* tspc_prescaler with clk high (evaluate): q1, out_n and out
vfix_prescaler_q1 fix_prescaler_q1 0 0.9
eprescaler_q1 xprescaler_q1.b1 fix_prescaler_q1 xprescaler_q1.q1 half 100
xprescaler_q1 high low high prescaler_q1_out vdd 0 tspc_prescaler
cprescaler_q1 prescaler_q1_out 0 12f
vfix_prescaler_out_n fix_prescaler_out_n 0 0.9
eprescaler_out_n xprescaler_out_n.q1 fix_prescaler_out_n xprescaler_out_n.out_n half 100
xprescaler_out_n high low high prescaler_out_n_out vdd 0 tspc_prescaler
cprescaler_out_n prescaler_out_n_out 0 12f
vfix_prescaler_out fix_prescaler_out 0 0.9
eprescaler_out xprescaler_out.out_n fix_prescaler_out prescaler_out half 100
xprescaler_out high low high prescaler_out vdd 0 tspc_prescaler
* divider8, monitor_divider and the wide PFD's input, as in the ring's loads
cprescaler_out prescaler_out 0 12f

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
