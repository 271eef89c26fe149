* Capacitance of a ring node at the crossing level, beside noise_ring_cell.sp, whose bias copies it uses
* Each copy of the cell has its outputs held at the crossing level, one of them through a 1 V ac
* holder, so the holder's current at 1 GHz gives the node's capacitance. An inner node carries the
* next stage's inputs, and an output node carries ring_to_cmos and output_buffer as well. Every cell
* output carries the ring's 15 fF wiring estimate (ring_oscillator.spice).

* inner node: the cell and the next stage's inputs
xcell_ac level level acp acn vbn_held vbpb_held sel0_held sel1_held sel2_held vdd 0 delay_cell
vdrive_inner acp level_ac 0 ac 1
vhold_ac level_ac level 0
vdrive_n acn level 0
xnext_ac acp acn ac_next_p ac_next_n vbn_held vbpb_held sel0_held sel1_held sel2_held vdd 0 delay_cell
cwire_acp acp 0 15f
cwire_acn acn 0 15f
cwire_ac_next_p ac_next_p 0 15f
cwire_ac_next_n ac_next_n 0 15f

* output node: the top's loads of the ring's ports as well
* The loads' bias inputs take the 20 uA that beta_bias gives them, from bench sinks.
xcell_output_ac level level outputp outputn vbn_held vbpb_held sel0_held sel1_held sel2_held vdd 0 delay_cell
vdrive_output outputp level_output 0 ac 1
vhold_output_ac level_output level 0
vdrive_output_n outputn level 0
xnext_output_ac outputp outputn output_next_p output_next_n vbn_held vbpb_held sel0_held sel1_held sel2_held
+ vdd 0 delay_cell
cwire_outputp outputp 0 15f
cwire_outputn outputn 0 15f
cwire_output_next_p output_next_p 0 15f
cwire_output_next_n output_next_n 0 15f
xconverter_ac outputp outputn converter_bias_ac converter_ac_out vdd 0 ring_to_cmos
xoutput_ac outputp outputn output_bias_ac output_ac_out vdd 0 output_buffer
isink_converter_ac converter_bias_ac 0 20u
isink_output_ac output_bias_ac 0 20u
coutput_ac output_ac_out 0 100f
