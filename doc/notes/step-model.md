# The real-number model and the step bench

The model in model/*.sv is one SystemVerilog module for each block of the top, wired in koulock_model.sv as spice/koulock.spice wires the transistor blocks. Clocks are logic signals with edges placed to the femtosecond (timescale 1ps/1fs), and vctl, the pump currents and the ring frequency are reals. It runs in Icarus (`iverilog -g2012`), a few microseconds of loop time in a few seconds.

## Modules

| Module | Block | What it does |
|---|---|---|
| ring_model | ring_oscillator, ring_to_cmos | Phase accumulator advanced every 10 ps. Each edge is placed where the phase crosses a half cycle, so the edge error stays far below 1 ps a reference cycle. The frequency comes from a table of every band by vctl, linear between points and held at the end points outside them, times a scale for bench sweeps (doc/notes/model-ring-table.md). The control voltage is a share of vctl at once plus the rest through a first-order lag (the replica bias) |
| prescaler_model | tspc_prescaler | Divide by psel + 2 |
| divider8_model | divider8 | Divide by 8 with the reload: on the falling clock edge it samples the reference, and when align and wide are high and the sample sees the reference rise, the output rises on the 8th rising edge after the sample |
| monitor_divider_model | monitor_divider | Free-running divide by 4 |
| buffer_model | ref_buffer, output_buffer | Fixed delay |
| delay_line_model | delay_line, edge_combiner | The line delay tracks the reference period as a first-order loop, dll_hold holds it at its minimum. Eight combined pulses a period, pulse k from tap 2k to tap 2k+1, each rising edge moved by its measured error. Tap 15 goes to the retimer |
| ref_retimer_model | ref_retimer | divider8's output flop with its data inverter, on the combined clock |
| pfd_model | pfd | Tri-state. Both outputs clear the reset width after both are high |
| pump_model | pump_narrow, pump_wide | code times the unit current of each half, sinking on up and sourcing on dn, with the enable transient as a first-order rise. The narrow pump also carries an offset current while enabled: the net charge of a reference cycle with no phase error, spread over the cycle |
| loop_filter_model | loop_filter | R (with Rs across it while wide), C1 and C2 returned to vdd, the preset tap through its switch. Solved in closed form between events (below) |
| lock_indicator_model | lock_indicator | Capacitor charged while up or dn of the wide PFD is high, discharged at the handover duty's share while wide and the return duty's share while narrow, with the charge rate set by the dwell. force_wide presets it |
| koulock_model | koulock | The top |
| koulock_stimulus | the logic, for now | Holds band, P, code, align and the preset, pulses force_wide, drives the reference with its steps and writes the narrow PFD's edges, wide and vctl to model_record.txt |

The pump current is constant between events, so the filter has an exact solution over each interval. Without the preset, the total charge C2 vctl + C1 v1 rises with the current, and the voltage across R settles towards I R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2). With the preset the network has a steady state, and e^(A t) of its 2 by 2 matrix comes from its two real eigenvalues.

## Parameters at the step bench

Every parameter is a localparam of koulock_parameters.svh, which koulock_model and ring_model include and which the bench writes into its run folder for each run. The step bench fills the table's fitted band at the fit's points, and every other band as the fitted one times the plan's 1.12 per band code, since the run never leaves its band.

| Parameter | Source |
|---|---|
| band, pump code | calibration at the corner (benches/calibration.py), as the settling run |
| f(vctl) table, control lag and its immediate share | the settling run's fit: the same table and lag as the behavioural oscillator |
| pump_wide's unit currents, both halves | pump_wide at the code, vctl at the fitted lock voltage (operating point) |
| pump_narrow's unit currents, both halves | the net charge of the pump charge run below with the narrow feedback 200 ps late and 200 ps early, against on time: the halves as the loop sees them |
| R, Rs, C1, C2 | loop_filter's impedance from 10 kHz to 300 MHz, fitted |
| PFD reset width, narrow offset current | both PFDs with equal inputs (the narrow one at the reference rate, the wide one at 250 MHz) driving pump_narrow enabled and pump_wide disabled at the code, their output held at the lock voltage through a probe. The offset is the probe's mean current over three reference cycles |
| ref_buffer, combiner and retimer delays, combined edge errors | the line run's last period |
| indicator dwell and trip points | a run of the schematic at the bench's corner (indicator.model_values), as in the logic's parameter sets |
| indicator duty shares, line bounds and gain, pump enable time constant | the indicator bench's 20 and 42 % and the plan, not fitted by the step bench. The line's values act only if the line leaves lock |

The model alone has a test (tests/test_step.py) that starts it 3 % below 1 GHz at channel 2 with wide forced and checks that it hands over and locks. Its block values are the schematic's tt figures from the design document (tests/cases/model_channel2.svh). `make -C model run` runs the same case.

## Step bench

`python3 -m benches step` runs channel 0 (N = 16, P = 2) in the settling run's form, in one run of 1.25 us started at rest: vctl and the filter's zero node at the fitted lock voltage, wide low, divider8 from an alignment run, the reference side from the line run, the narrow PFD idle and its edges the rest phase error apart (doc/notes/step-run-start-at-rest.md). After eight baseline cycles the reference takes a 0.5 ns phase step, 16 reference cycles later a 0.2 % frequency step, and the run goes on for 16 cycles more. Before commit a0094ad the run started from the fitted lock state 3 % off, was forced wide at 5 ns so that divider8 aligned, handed over and came to rest over 36 cycles, 2.2 us in all, and the runs below were made that way. The model takes the same steps after a run-in of 64 reference cycles of its own. Both must be narrow over the eight cycles before the phase step, with the phase error drifting less than 3 ps a cycle, or the bench fails.

Each trace is the narrow phase error of each reference cycle (the divider8 edge less the retimed reference edge), less its own mean over the eight cycles before the phase step. The figures are:

| Figure | Meaning |
|---|---|
| phase_step_error_pct | RMS of the model's deviation less the run's over the 15 cycles after the phase step's own cycle, as a share of the RMS of the run's deviation (the 16 cycles from the step itself before doc/notes/step-phase-window.md) |
| frequency_step_error_pct | the same over the 16 cycles after the frequency step |
| static_phase_difference_ps | the model's mean phase error less the run's over the eight cycles before the phase step |
| wide_rose | 1 if wide rose in the run or in the model from a cycle before the phase step to the end |

## First run at tt, with the divider dummy node

One run at tt (`python3 -m benches step --corner tt`, schematic, behavioural ring and prescaler, against the model). Band 0, pump code 24, lock at 0.970 V, control lag 6.0 ns with an immediate share of 1.15, Icp 47.4 uA, PFD reset 269 ps, narrow pump offset -204 nA.

| Figure | Limit | tt |
|---|---|---|
| phase_step_error_pct | at most 20 % | 10.5 |
| frequency_step_error_pct | at most 20 % | 23.9, missed |
| static_phase_difference_ps | | 27.6 (model -143.8, run -171.3) |
| wide_rose | 0 | 0 |
| run drift over the eight cycles before the step, ps a cycle | under 3 | 1.82 |

| Run | CPU s |
|---|---|
| oscillator fit (calibration, table, control response) | 80 |
| line run | 151 |
| block runs (pump halves, filter, pump charge) | 61 |
| step run, 2.2 us | 2021 |
| model (Icarus, compile and run) | 6.4 |
| all | 2312 |

After the frequency step the run rises to 166 ps and decays to 59 ps, the model to 136 and 35 ps. Part of the gap is the run's own drift, which goes on at 1.8 ps a cycle before the phase step and which the model does not have. The run would need to start its steps later, or from a state nearer its own rest, to tell the two apart. ss_hot and ff_cold were not run.

## Attempts on the frequency step

frequency_step_error_pct first missed its 20 % at tt and ff_cold. Three changes followed, each run at the corners named.

| Attempt | Change | phase step, % (tt, ss_hot, ff_cold) | frequency step, % (tt, ss_hot, ff_cold) |
|---|---|---|---|
| 1 | pump_narrow with its divider dummy node, phase step at cycle 36, the model's narrow pump at its DC halves | 10.5, 16.0, 7.1 | 24.1, 11.0, 22.8 |
| 2 | pump_narrow's dummy node follows vctl | 9.2, not run, 5.8 | 13.7, not run, 10.0 |
| 2, later step | the same with the phase step at cycle 52 | 9.9, 12.8, 6.9 | 19.0, 19.5, 13.6 |
| 3 | the model's narrow pump at the halves as the loop sees them, phase step at cycle 52 | 4.0, 4.4, 2.9 | 5.3, 4.2, 4.6 |

Attempt 1 is the CI run of the earlier landing. Attempt 2 comes from `signoff sim signoff/koulock.toml step --corner NAME` with the follower (tt 3698 and ff_cold 4000 CPU-s for the step run at cycle 52, under load). Attempt 3 reran the model alone against the records of the cycle-52 runs, with the narrow halves from the bench's own pump charge function at 200 ps late and early (a script outside the project that calls the bench's functions on each run's netlist). The same model against the cycle-36 run at tt read 2.5 and 1.7 %. The bench in CI now makes those charge runs itself, and its figures are in the README.

With the divider dummy node the run came to rest from the handover more slowly than the model, because its static error of -172 ps at tt set a larger overshoot that crept back over the filter zero's time constant (1.8 ps a cycle at cycle 36). The follower took the static error to 8 ps at tt and the creep with it. What remained was the pump's gain. The model took each half's current from an operating point, but a pulse's current outlasts the PFD's pulse, so the pump delivers more charge per unit of phase error than its DC current: 53.8 and 52.3 uA against 47.9 and 47.0 uA at tt, 40.9 and 43.2 against 36.0 and 36.2 at ss_hot, 69.7 and 65.0 against 62.2 (the mean) at ff_cold. The run's loop was that much faster than the model's, most visibly at ss_hot, where its error after the frequency step peaked at 145 ps against the model's 165 ps. The linear loop of the model bench now takes the mean of the halves as the loop sees them as well (doc/notes/model-pump-gain.md).

To save CPU time in CI the bench takes the phase step at cycle 36 again (doc/notes/ci-time-over-limit.md). With the follower and the charge-run halves it read 2.5 and 1.6 % at tt, 2.9 and 1.5 % at ss_hot and 1.9 and 2.9 % at ff_cold (phase and frequency step, clean-clone rehearsal of ba2b3d2), with the run drifting by 0.43 to 0.96 ps a cycle before the phase step.
