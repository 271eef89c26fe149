* Enable transients of pump_narrow and pump_wide, one half of each pump at a time
* Group source holds dn high, so each pump sources into its own vctl source.
* Group sink holds up high, so each pump sinks from it.
* Each group has its own pump_reference with one pump of each kind, as in the top.
* pumps_off falls at pumps_on_time (pump_narrow enables), wide rises at wide_on_time
* (pump_wide enables, pump_narrow disables) and falls at wide_off_time (the reverse).

.param supply=1.8
.param control=0.8
.param code_bit0=0
.param code_bit1=0
.param code_bit2=0
.param code_bit3=0
.param code_bit4=0
.param code_bit5=0
.param code_bit6=0
.param pumps_on_time=20n
.param wide_on_time=320n
.param wide_off_time=620n
.param edge=100p

* supplies
vsupply vdd 0 {supply}
vhigh high 0 {supply}

* pump code, the logic's outputs
vcode0 code0 0 {supply*code_bit0}
vcode1 code1 0 {supply*code_bit1}
vcode2 code2 0 {supply*code_bit2}
vcode3 code3 0 {supply*code_bit3}
vcode4 code4 0 {supply*code_bit4}
vcode5 code5 0 {supply*code_bit5}
vcode6 code6 0 {supply*code_bit6}

* pumps_off falls, then wide rises and falls
vpumps_off pumps_off 0 pwl(0 {supply} {pumps_on_time} {supply} {pumps_on_time+edge} 0)
vwide wide 0 pwl(0 0 {wide_on_time} 0 {wide_on_time+edge} {supply} {wide_off_time} {supply}
+ {wide_off_time+edge} 0)

* source halves
xsource_reference source_bias vdd 0 pump_reference
xsource_narrow 0 high wide pumps_off code0 code1 code2 code3 code4 code5 code6 source_bias
+ source_narrow vdd 0 pump_narrow
xsource_wide 0 high wide pumps_off code0 code1 code2 code3 code4 code5 code6 source_bias
+ source_wide vdd 0 pump_wide
vsource_narrow source_narrow 0 {control}
vsource_wide source_wide 0 {control}

* sink halves
xsink_reference sink_bias vdd 0 pump_reference
xsink_narrow high 0 wide pumps_off code0 code1 code2 code3 code4 code5 code6 sink_bias
+ sink_narrow vdd 0 pump_narrow
xsink_wide high 0 wide pumps_off code0 code1 code2 code3 code4 code5 code6 sink_bias
+ sink_wide vdd 0 pump_wide
vsink_narrow sink_narrow 0 {control}
vsink_wide sink_wide 0 {control}
