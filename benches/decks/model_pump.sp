* pump_narrow and pump_wide at one code with their pump_reference, vctl held at the lock voltage
* Each half of each pump is on alone, with its own zero-volt probe into vctl.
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

xreference pump_bias vdd 0 pump_reference

* narrow pump, wide low: up sinks, dn sources
xnarrow_up high low low low code0 code1 code2 code3 code4 code5 code6 pump_bias narrow_up vdd 0 pump_narrow
vnarrow_up narrow_up control 0
xnarrow_dn low high low low code0 code1 code2 code3 code4 code5 code6 pump_bias narrow_dn vdd 0 pump_narrow
vnarrow_dn narrow_dn control 0

* wide pump, wide high
xwide_up high low high low code0 code1 code2 code3 code4 code5 code6 pump_bias wide_up vdd 0 pump_wide
vwide_up wide_up control 0
xwide_dn low high high low code0 code1 code2 code3 code4 code5 code6 pump_bias wide_dn vdd 0 pump_wide
vwide_dn wide_dn control 0

