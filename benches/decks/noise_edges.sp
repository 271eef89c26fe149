* ref_retimer and divider8 running at 250 MHz into the narrow PFD, for the slews of their stages
* Clocks and data come through 300 Ohm with real edges. The PFD drives pump_narrow, code low.

.param supply=1.8
.param edge=60p

vsupply vdd 0 {supply}
vlow low 0 0
vcontrol control 0 {supply/2}

* 250 MHz combined clock and the reference-rate data of tap15
vclock clock_source 0 pulse(0 {supply} 1n {edge} {edge} {2n-edge} 4n)
rclock clock_source clock 300
vdata data_source 0 pulse(0 {supply} 3n {edge} {edge} {16n-edge} 32n)
rdata data_source data 300

xretimer clock data retimer_out vdd 0 ref_retimer
* align and wide low, so divider8 counts by eight
xdivider clock data low low divider_out vdd 0 divider8
xpfd retimer_out divider_out up dn vdd 0 pfd
xreference pump_bias vdd 0 pump_reference
xpump up dn low low low low low low low low low pump_bias control vdd 0 pump_narrow
