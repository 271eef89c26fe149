* pfd stages of the up edge at their thresholds, each into pump_narrow's up input
* Each stage in the edge's path has a copy of the cell with the stage's input node driven by a
* bench control source, so that in the operating point the stage's output sits at half supply:
*     v(input) = v(fix) + 100 (v(output) - supply / 2)
* The bench then opens each loop (gain 0) and alters v(fix) to the input's operating value,
* so the noise analyses see the stage at its threshold with a noiseless input.
* The dn edge has the same stages, so the bench counts these twice.

.param supply=1.8

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 0
vhalf half 0 {supply/2}
vcontrol control 0 {supply/2}

* pump_narrow as the load, its code low
xreference pump_bias vdd 0 pump_reference

* output flop: u_s1 into u_q, with reset low
vfix_pfd_q fix_pfd_q 0 0.9
epfd_q xpfd_q.u_s1 fix_pfd_q xpfd_q.u_q half 100
xpfd_q high low up_q dn_q vdd 0 pfd
* Reset held low. The flops hold no state at an operating point, and a half-on reset closes a loop
* through u_q, so the open stage could settle off its threshold (0.843 V against 0.945 V at ff_cold).
vhold_q xpfd_q.rst 0 0
xload_q up_q dn_q low low low low low low low low low pump_bias control vdd 0 pump_narrow

* first output buffer: u_q into u_qb
vfix_pfd_qb fix_pfd_qb 0 0.9
epfd_qb xpfd_qb.u_q fix_pfd_qb xpfd_qb.u_qb half 100
xpfd_qb high low up_qb dn_qb vdd 0 pfd
xload_qb up_qb dn_qb low low low low low low low low low pump_bias control vdd 0 pump_narrow

* second output buffer: u_qb into up
vfix_pfd_up fix_pfd_up 0 0.9
epfd_up xpfd_up.u_qb fix_pfd_up up_up half 100
xpfd_up high low up_up dn_up vdd 0 pfd
xload_up up_up dn_up low low low low low low low low low pump_bias control vdd 0 pump_narrow

* input of the noise analyses, apart from the circuit, since only the output densities are used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
