* Noise sources at their bias points: pump_narrow with pump_reference, loop_filter at vctl, beta_bias
* Each output that carries noise current is held by a bench source through a zero-volt probe,
* read by a noiseless current-controlled source. The bench alters each holder to its operating value.

.param supply=1.8
.param control=0.8
.param code_bit0=0
.param code_bit1=0
.param code_bit2=0
.param code_bit3=0
.param code_bit4=0
.param code_bit5=0
.param code_bit6=0

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vcontrol control 0 {control}

* pump code, the logic's outputs
vcode0 code0 0 {supply*code_bit0}
vcode1 code1 0 {supply*code_bit1}
vcode2 code2 0 {supply*code_bit2}
vcode3 code3 0 {supply*code_bit3}
vcode4 code4 0 {supply*code_bit4}
vcode5 code5 0 {supply*code_bit5}
vcode6 code6 0 {supply*code_bit6}

* pump_narrow with both halves on, as in the reset pulse of lock
xreference pump_bias vdd 0 pump_reference
xpump high high low low code0 code1 code2 code3 code4 code5 code6 pump_bias pump_out vdd 0 pump_narrow
vprobe_pump pump_out control 0
hprobe_pump probe_pump 0 vprobe_pump 1

* the same pump on a noiseless copy of its bias, for its own share
vhold_bias quiet_bias 0 0
xpump_quiet high high low low code0 code1 code2 code3 code4 code5 code6 quiet_bias quiet_out vdd 0 pump_narrow
vprobe_quiet quiet_out control 0
hprobe_quiet probe_quiet 0 vprobe_quiet 1

* loop_filter narrow, preset off, vctl open at the noise frequencies
* A 10 kH bench inductor holds vctl at the lock voltage in DC and adds no noise.
xfilter filter_vctl low low low vdd 0 loop_filter
lhold_filter filter_vctl control 10k

* beta_bias into the converter's bias input, the other outputs held near their loads' level
xbeta bias_line bias_indicator bias_converter bias_output bias_ring vdd 0 beta_bias
vhold_line bias_line 0 1.0
vhold_indicator bias_indicator 0 1.0
vhold_output bias_output 0 1.0
vhold_ring bias_ring 0 1.0
vprobe_converter bias_converter converter_bias 0
hprobe_converter probe_converter 0 vprobe_converter 1
vcommon common 0 {supply-0.35}
vswing swing 0 {supply-0.55}
xconverter common swing converter_bias converter_out vdd 0 ring_to_cmos

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
