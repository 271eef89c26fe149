* ref_retimer stages at their thresholds, each into the narrow PFD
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

* ref_retimer: clock inverter, clock buffer and output, each into the narrow PFD
vfix_retimer_clock fix_retimer_clock 0 0.9
eretimer_clock retimer_clock fix_retimer_clock xretimer_clock.out_clk_bar half 100
xretimer_clock retimer_clock high retimer_clock_out vdd 0 ref_retimer
xpfd_retimer_clock retimer_clock_out low up_retimer_clock dn_retimer_clock vdd 0 pfd
vfix_retimer_buffer fix_retimer_buffer 0 0.9
eretimer_buffer xretimer_buffer.out_clk_bar fix_retimer_buffer xretimer_buffer.out_clk_buf half 100
xretimer_buffer low high retimer_buffer_out vdd 0 ref_retimer
xpfd_retimer_buffer retimer_buffer_out low up_retimer_buffer dn_retimer_buffer vdd 0 pfd
vfix_retimer_out fix_retimer_out 0 0.9
eretimer_out xretimer_out.out_slave fix_retimer_out retimer_out half 100
xretimer_out low high retimer_out vdd 0 ref_retimer
xpfd_retimer_out retimer_out low up_retimer_out dn_retimer_out vdd 0 pfd

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
