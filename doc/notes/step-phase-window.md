# The phase step error counted the step's own cycle

The step bench judged the phase step over the 16 cycles from the step's own cycle on. In that cycle the divider8 edge has already left when the late reference edge arrives, so the loop has not seen the step yet, and the run and the model both read the 0.5 ns step exactly. The cycle adds nothing to the difference and the largest term to the run's RMS, which dilutes the error by about the square root of two. A model with 0.8 or 1.25 times the run's pump current read 19.4 and 18.4 % and would have met the 20 % of model_phase_step.

## Fix

The phase window now starts at the first cycle after the step and ends before the frequency step's own cycle, 15 cycles. The frequency window keeps its start at the frequency step's own cycle. That cycle's reference edge is not moved yet, so it reads the phase step's tail, which is the loop's own response and differs between run and model. The first edge that the frequency step moves comes one cycle later, 64 ps early in both, on top of that tail. It is a small part of a response that peaks near 120 ps, so starting the window one or two cycles later moves the errors below by under a point (27.4 to 27.2 or 28.0 %, 21.3 to 21.2 or 22.0 %).

## Known answer

tests/test_step.py samples the narrow loop of model/linear.py once a reference cycle with the tt channel 0 fits of the step bench run below (Icp 53.07 uA as the loop sees it, R 4999 Ohm, C1 58.23 pF, C2 2.462 pF, |Kvco| 966.8 MHz/V, control lag 5.89 ns with 1.15 at once). Its fc is 2.47 MHz with 53.7 degrees of margin. Each loop below is judged as the model against the nominal loop as the run.

| Pump current against nominal | phase step, with the step's own cycle, % | phase step, % | frequency step, % |
|---|---|---|---|
| 1.0 | 0 | 0 | 0 |
| 0.8 | 19.4 | 35.4 | 27.4 |
| 1.25 | 18.4 | 33.5 | 21.3 |

With the two swapped (the nominal loop as the model) the other loops read 28.5 and 43.6 % on the phase step, 21.7 and 26.7 % on the frequency step, and 18.0 and 19.7 % with the step's own cycle.

## At tt

`signoff sim signoff/koulock.toml step --corner tt` (schematic, behavioural ring and prescaler, against the model) with the new window:

| Figure | Limit | tt |
|---|---|---|
| phase_step_error_pct | at most 20 % | 4.36 |
| frequency_step_error_pct | at most 20 % | 1.57 |
| static_phase_difference_ps | -100 to 100 ps | -0.47 |
| wide_rose | 0 | 0 |
| run_static_phase_magnitude_ps | at most 200 ps | 3.70 |
| run_baseline_drift_ps, ps a cycle | under 3 | 0.91 |

The same run's traces read 2.48 % on the phase step with the step's own cycle counted. The step run took 1126 CPU-s and the bench 1367 CPU-s. ss_hot and ff_cold were not run with the new window.
