* loop_filter's impedance at vctl, narrow (wide low) and wide (wide high), preset off
* A 1 GOhm bench resistor sets the floating vctl to the lock voltage and leaves the impedance alone.
.param supply=1.8
.param control=0.8

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vcontrol control 0 {control}

xnarrow narrow_vctl low low low vdd 0 loop_filter
rnarrow_bias control narrow_vctl 1G
inarrow 0 narrow_vctl dc 0 ac 1

xwide wide_vctl high low low vdd 0 loop_filter
rwide_bias control wide_vctl 1G
iwide 0 wide_vctl dc 0 ac 1

