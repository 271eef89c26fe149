* divider8's output flop stages at their thresholds, each into the narrow PFD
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

* divider8 output flop: the same three stages, align and wide low
vfix_divider_clock fix_divider_clock 0 0.9
edivider_clock divider_clock fix_divider_clock xdivider_clock.out_clk_bar half 100
xdivider_clock divider_clock low low low divider_clock_out vdd 0 divider8
xpfd_divider_clock low divider_clock_out up_divider_clock dn_divider_clock vdd 0 pfd
vfix_divider_buffer fix_divider_buffer 0 0.9
edivider_buffer xdivider_buffer.out_clk_bar fix_divider_buffer xdivider_buffer.out_clk_buf half 100
xdivider_buffer low low low low divider_buffer_out vdd 0 divider8
xpfd_divider_buffer low divider_buffer_out up_divider_buffer dn_divider_buffer vdd 0 pfd
vfix_divider_out fix_divider_out 0 0.9
edivider_out xdivider_out.out_slave fix_divider_out divider_out half 100
xdivider_out low low low low divider_out vdd 0 divider8
xpfd_divider_out low divider_out up_divider_out dn_divider_out vdd 0 pfd

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
