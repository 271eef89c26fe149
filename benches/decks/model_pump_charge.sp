* Charge into vctl in narrow lock
* The narrow PFD at the reference rate and the wide PFD at eight times it drive pump_narrow
* (enabled) and pump_wide (disabled, wide low) at one code, as in the top. Each PFD's feedback
* input lags its reference input by its own offset. A zero-volt probe holds the pumps' output at
* the lock voltage and carries their net current.
.param supply=1.8
.param control=0.8
.param period=32n
.param edge=60p
.param narrow_offset=0
.param wide_offset=0
.param code_bit0=0
.param code_bit1=0
.param code_bit2=0
.param code_bit3=0
.param code_bit4=0
.param code_bit5=0
.param code_bit6=0

vsupply vdd 0 {supply}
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

xreference pump_bias vdd 0 pump_reference

* narrow PFD, both inputs through a real source impedance
vref ref_source 0 pulse(0 {supply} {period/4} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 300
vfb fb_source 0 pulse(0 {supply} {period/4+narrow_offset} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb 300
xpfd_narrow ref fb up_narrow dn_narrow vdd 0 pfd

* wide PFD at the combined clock's rate
vcombined combined_source 0 pulse(0 {supply} {period/32} {edge} {edge} {period/16-edge} {period/8})
rcombined combined_source combined 300
vprescaled prescaled_source 0 pulse(0 {supply} {period/32+wide_offset} {edge} {edge} {period/16-edge} {period/8})
rprescaled prescaled_source prescaled 300
xpfd_wide combined prescaled up_wide dn_wide vdd 0 pfd

* pumps on one output, held at the lock voltage
xpump_narrow up_narrow dn_narrow low low code0 code1 code2 code3 code4 code5 code6 pump_bias pumped vdd 0
+ pump_narrow
xpump_wide up_wide dn_wide low low code0 code1 code2 code3 code4 code5 code6 pump_bias pumped vdd 0 pump_wide
vprobe pumped control 0
