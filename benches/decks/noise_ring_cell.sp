* One delay cell at a point of the ring's cycle, and the replica bias that feeds the ring, from beta_bias
* The cell under test has its inputs and outputs held at the voltages that the ring's nodes have
* at one phase of the cycle, so the current into each output holder is the short-circuit noise
* current that the ring node receives there. The holders, bias copies and probes belong to the
* bench: the current probes are noiseless controlled sources, and the bench alters each holder
* to its operating value.

.param supply=1.8
.param control=0.8
.param band_bit0=0
.param band_bit1=0
.param band_bit2=0

vsupply vdd 0 {supply}
vcontrol vctl 0 {control}
vband0 band0 0 {supply*band_bit0}
vband1 band1 0 {supply*band_bit1}
vband2 band2 0 {supply*band_bit2}

* replica bias as in the ring, free, for its own noise at its outputs
* Its reference comes from beta_bias's ring output through a probe, as in the top. beta_bias's other
* outputs are held near their loads' level.
xbias vctl band0 band1 band2 ring_reference vbn vbpb sel0 sel1 sel2 vdd 0 replica_bias
vprobe_reference ring_reference beta_ring 0
xbeta beta_line beta_indicator beta_converter beta_output beta_ring vdd 0 beta_bias
vbeta_line beta_line 0 1.0
vbeta_indicator beta_indicator 0 1.0
vbeta_converter beta_converter 0 1.0
vbeta_output beta_output 0 1.0

* the same replica on a noiseless sink, which the bench alters to beta_bias's current, for its own share
xbias_quiet vctl band0 band1 band2 quiet_reference quiet_vbn quiet_vbpb quiet_sel0 quiet_sel1 quiet_sel2 vdd 0
+ replica_bias
isink_quiet quiet_reference 0 20u
xcrossing_quiet quiet_crossing quiet_crossing quiet_crossing quiet_crossing quiet_vbn quiet_vbpb quiet_sel0
+ quiet_sel1 quiet_sel2 vdd 0 delay_cell

* self-biased cell: inputs tied to outputs give the level where a ring node crosses
xcrossing crossing crossing crossing crossing vbn vbpb sel0 sel1 sel2 vdd 0 delay_cell
* the ring's wiring estimate on every cell output (ring_oscillator.spice)
cwire_crossing_p crossing 0 15f
cwire_crossing_n crossing 0 15f

* bias copies, altered to the replica's operating point
vhold_vbn vbn_held 0 0
vhold_vbpb vbpb_held 0 0
vhold_sel0 sel0_held 0 0
vhold_sel1 sel1_held 0 0
vhold_sel2 sel2_held 0 0
vhold_level level 0 0
vhold_in_p in_p 0 0
vhold_in_n in_n 0 0
vhold_out_p out_p 0 0
vhold_out_n out_n 0 0

* cell under test, loaded by the next stage's inputs
xcell in_p in_n outp outn vbn_held vbpb_held sel0_held sel1_held sel2_held vdd 0 delay_cell
vprobe_p outp out_p 0
vprobe_n outn out_n 0
hprobe_p probe_p 0 vprobe_p 1
hprobe_n probe_n 0 vprobe_n 1
xnext outp outn next_p next_n vbn_held vbpb_held sel0_held sel1_held sel2_held vdd 0 delay_cell
cwire_outp outp 0 15f
cwire_outn outn 0 15f
cwire_next_p next_p 0 15f
cwire_next_n next_n 0 15f

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
