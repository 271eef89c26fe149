* The reference edge's path at each stage's threshold: ref_buffer, one dll_stage and edge_combiner
* Each inverting stage on the path of the reference's rising edge has a copy of its cell with the
* stage's input driven by a bench control source, so that in the operating point the stage's
* output sits at half supply:
*     v(input) = v(fix) + 100 (v(output) - supply / 2)
* The bench then opens each loop (gain 0) and alters v(fix) to the input's operating value,
* so the noise analyses see the stage at its threshold with a noiseless input. The line's bias
* sits at its value in lock from the bench's line run, on noiseless sources. The path takes
* pulse 4 of edge_combiner. Its pulses are alike, so any pulse's stages have this noise.

.param supply=1.8
.param nbias=0.5
.param pbias=1.2

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vhalf half 0 {supply/2}
vnbias nbias 0 {nbias}
vpbias pbias 0 {pbias}

* ref_buffer: first inverter, then the second into ref_clk's loads
vfix_reference_buffer_first fix_reference_buffer_first 0 0.9
ebuffer_first buffer_first fix_reference_buffer_first xbuffer_first.middle half 100
xbuffer_first buffer_first buffer_first_out vdd 0 ref_buffer
vfix_reference_buffer_second fix_reference_buffer_second 0 0.9
ebuffer_second xbuffer_second.middle fix_reference_buffer_second buffer_second half 100
xbuffer_second low buffer_second vdd 0 ref_buffer
* ref_clk's loads: the line's first stage, edge_combiner's tap 0, divider8's reference input, the pin
xbuffer_load_stage buffer_second nbias pbias buffer_load_middle buffer_load_out vdd 0 dll_stage
xbuffer_load_divider low buffer_second high low buffer_load_divided vdd 0 divider8
cbuffer_pin buffer_second 0 5f

* dll_stage: its six inverting stages, the edge rising at in
vfix_reference_line_slow1 fix_reference_line_slow1 0 0.9
eline_slow1 line_slow1 fix_reference_line_slow1 xline_slow1.slow1 half 100
xline_slow1 line_slow1 nbias pbias line_slow1_middle line_slow1_out vdd 0 dll_stage
vfix_reference_line_sharp1 fix_reference_line_sharp1 0 0.9
eline_sharp1 xline_sharp1.slow1 fix_reference_line_sharp1 xline_sharp1.sharp1 half 100
xline_sharp1 low nbias pbias line_sharp1_middle line_sharp1_out vdd 0 dll_stage
vfix_reference_line_middle fix_reference_line_middle 0 0.9
eline_middle xline_middle.sharp1 fix_reference_line_middle line_middle half 100
xline_middle low nbias pbias line_middle line_middle_out vdd 0 dll_stage
vfix_reference_line_slow2 fix_reference_line_slow2 0 0.9
eline_slow2 line_slow2 fix_reference_line_slow2 xline_slow2.slow2 half 100
xline_slow2 low nbias pbias line_slow2 line_slow2_out vdd 0 dll_stage
vfix_reference_line_sharp2 fix_reference_line_sharp2 0 0.9
eline_sharp2 xline_sharp2.slow2 fix_reference_line_sharp2 xline_sharp2.sharp2 half 100
xline_sharp2 low nbias pbias line_sharp2_middle line_sharp2_out vdd 0 dll_stage
vfix_reference_line_out fix_reference_line_out 0 0.9
eline_out xline_out.sharp2 fix_reference_line_out line_out half 100
xline_out low nbias pbias line_out_middle line_out vdd 0 dll_stage
* the next stage's input on the tap
xline_load_stage line_out nbias pbias line_load_middle line_load_out vdd 0 dll_stage

* edge_combiner's taps as the loads of ref_clk (tap 0), an odd tap (tap 3) and an even tap (tap 4)
* The other input of each of those pulses is high, as when the edge comes. The pulses after them are off.
xtap_load buffer_second high high line_middle line_out high low high low high low high low high low high
+ tap_load_out vdd 0 edge_combiner

* edge_combiner: pulse 4's gate, then the tree, each copy with the other pulses off
* Even taps low and odd taps high keep every pulse off but the one that the copy drives.
vfix_reference_combiner_pulse fix_reference_combiner_pulse 0 0.9
ecombiner_pulse combiner_pulse fix_reference_combiner_pulse xcombiner_pulse.pulse4_b half 100
xcombiner_pulse low high low high low high low high combiner_pulse high low high low high low high
+ combiner_pulse_out vdd 0 edge_combiner
vfix_reference_combiner_pair fix_reference_combiner_pair 0 0.9
ecombiner_pair xcombiner_pair.pulse4_b fix_reference_combiner_pair xcombiner_pair.pair2 half 100
xcombiner_pair low high low high low high low high low high low high low high low high
+ combiner_pair_out vdd 0 edge_combiner
vfix_reference_combiner_half fix_reference_combiner_half 0 0.9
ecombiner_half xcombiner_half.pair2 fix_reference_combiner_half xcombiner_half.half1_b half 100
xcombiner_half low high low high low high low high low high low high low high low high
+ combiner_half_out vdd 0 edge_combiner
vfix_reference_combiner_out fix_reference_combiner_out 0 0.9
ecombiner_out xcombiner_out.half1_b fix_reference_combiner_out combiner_out half 100
xcombiner_out low high low high low high low high low high low high low high low high
+ combiner_out vdd 0 edge_combiner
* combined's loads in the top: ref_retimer's clock, tap 15 high as at the capture, and the wide PFD
xcombiner_load_retimer combiner_out high combiner_load_retimed vdd 0 ref_retimer
xcombiner_load_pfd combiner_out low combiner_load_up combiner_load_dn vdd 0 pfd

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
