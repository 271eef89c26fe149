* Narrow PFD with equal inputs at the reference rate, loaded by pump_narrow as in the top
.param supply=1.8
.param control=0.8
.param period=32n
.param edge=60p

vsupply vdd 0 {supply}
vlow low 0 0
vcontrol control 0 {control}

* both inputs from the same edge through a real source impedance
vref ref_source 0 pulse(0 {supply} {period/4} {edge} {edge} {period/2-edge} {period})
rref ref_source ref 300
vfb fb_source 0 pulse(0 {supply} {period/4} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb 300

xpfd ref fb up dn vdd 0 pfd

* pump_narrow as the load, at code 64, into vctl held by a source
xreference pump_bias vdd 0 pump_reference
xpump up dn low low low low low low low low vdd pump_bias control vdd 0 pump_narrow

