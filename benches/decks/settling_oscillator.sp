* Behavioural ring, converters and prescaler for the settling run
* d_osc runs at the ring's f(vctl) over the prescale ratio, from the table that the bench fits at
* this corner. The ring's frequency follows vctl partly at once through its tuned loads and partly
* through the replica bias, so the control input carries that split as a second-order lag of the
* fitted time constant and damping, 1 / (1 + s tau + (s tau / (2 damping))^2). The bench adds the
* two .model lines (the table and the output bridge).
.param oscillator_time_constant=30n
.param oscillator_damping=8
.param oscillator_fast_share=0.5

.subckt oscillator_model vctl prescaled
* control path: buffered so the table draws no current from vctl
econtrol_copy control_copy 0 vctl 0 1
* replica bias lag: R, L and 1 pF, R from the time constant, L from the damping as well
rcontrol_lag control_copy lag_middle {oscillator_time_constant/1p}
lcontrol_lag lag_middle lag {oscillator_time_constant*oscillator_time_constant/(4*oscillator_damping*oscillator_damping*1p)}
ccontrol_lag lag 0 1p
* A brace expression enters a B source's expression as bare text, so it goes in parentheses.
bcontrol control 0 v=({oscillator_fast_share})*v(vctl)+({1-oscillator_fast_share})*v(lag)
aoscillator control prescaled_digital oscillator_table
aoutput [prescaled_digital] [prescaled] oscillator_output
.ends oscillator_model
