* Ring oscillator with the loads it has in the top
* ring_to_cmos, output_buffer into 100 fF and tspc_prescaler with its load, all biased by beta_bias.
* vctl comes through the loop filter's R and C2, so a step on it is shaped as in the loop.

.param supply=1.8
.param control=0.8
.param control_step=0
.param step_time=1
.param band_bit0=0
.param band_bit1=0
.param band_bit2=0
.param psel_bit0=0
.param psel_bit1=1

* supplies, ring apart for its current
vring ring_vdd 0 {supply}
vsupply vdd 0 {supply}

* control source, stepped at step_time
vcontrol control_source 0 dc {control} pulse({control} {control+control_step} {step_time} 100p 100p 1 2)
* loop filter R: res_high_po as in loop_filter, 5 kOhm
xfilter_r control_source vctl 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1
* loop filter C2: two cap_mim_m3_1 as in loop_filter, 2.4 pF to vdd
xfilter_c2a vctl vdd sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1
xfilter_c2b vctl vdd sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1

* band and prescaler selects, the logic's outputs
vband0 band0 0 {supply*band_bit0}
vband1 band1 0 {supply*band_bit1}
vband2 band2 0 {supply*band_bit2}
vpsel0 psel0 0 {supply*psel_bit0}
vpsel1 psel1 0 {supply*psel_bit1}

* beta_bias as in the top, feeding the ring and both converters
* The line's and the indicator's sinks go to vdd: their drains don't reach the other outputs.
xbias bias_line bias_indicator ibias_converter ibias_output ibias_ring vdd 0 beta_bias
vline_load vdd bias_line 0
vindicator_load vdd bias_indicator 0

* ring, converters and prescaler
xring vctl band0 band1 band2 ibias_ring ring_p ring_n ring_vdd 0 ring_oscillator
xconverter ring_p ring_n ibias_converter ring_clk vdd 0 ring_to_cmos
xoutput ring_p ring_n ibias_output clk_out vdd 0 output_buffer
xprescaler ring_clk psel0 psel1 prescaled vdd 0 tspc_prescaler

* output load of the specification
cclk_out clk_out 0 100f
* divider8, monitor_divider and the wide PFD's input
cprescaled prescaled 0 12f
