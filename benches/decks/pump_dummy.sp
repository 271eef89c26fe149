* pump_wide's dummy node under one-sided PFD pulses
* The wide PFD compares two 250 MHz clocks, prescaled lagging combined by lag (negative: leading),
* so up or dn carries a pulse of |lag| every cycle while the other carries the reset pulse alone.
* vctl is held by a source and pump_wide is enabled throughout.

.param supply=1.8
.param control=0.8
.param code_bit0=0
.param code_bit1=0
.param code_bit2=0
.param code_bit3=0
.param code_bit4=0
.param code_bit5=0
.param code_bit6=0
.param period=4n
.param start=20n
.param lag=1n
.param edge=60p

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

* clocks through a 300 Ohm source impedance
vcombined combined_source 0 pulse(0 {supply} {start+max(0,-lag)} {edge} {edge} {period/2-edge} {period})
rcombined combined_source combined 300
vprescaled prescaled_source 0 pulse(0 {supply} {start+max(0,lag)} {edge} {edge} {period/2-edge} {period})
rprescaled prescaled_source prescaled 300

* wide PFD, pump_wide and its reference
xreference bias vdd 0 pump_reference
xpfd combined prescaled up dn vdd 0 pfd
xwide up dn high 0 code0 code1 code2 code3 code4 code5 code6 bias vctl vdd 0 pump_wide
vcontrol vctl 0 {control}
