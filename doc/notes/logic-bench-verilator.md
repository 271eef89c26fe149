# Logic: the logic bench's cases in Verilator

The logic bench (benches/logic.py) runs its 32 cases of logic/bench/logic_bench.sv around the real-number model in Verilator 5.046. Each of the four parameter sets is compiled once (`--binary --timing`, one job a compile, two compiles side by side, `OPT_FAST=-O1`), and each case runs that set's binary with `+case=NAME`. The verdicts, the figures and the failing rules are those of the Icarus bench: a crash, an exit code other than 0, a missing verdict or a set that does not compile fails. The reset test (logic/bench/reset_test.sv) checks unknown values, which a two-state simulator has none of, so it stays in Icarus.

## Normal operation

| Run | Tree | Cases passed | calibration_failures | Compile, CPU-s | Cases, CPU-s | cpu_s | Wall clock, two cores |
|---|---|---|---|---|---|---|---|
| Icarus, before | a87cd96 | 32 of 32 | 0 | about 1 (four iverilog compiles and the reset test) | 1703.7 | 1704.7 | 16 minutes |
| Verilator, after | 808c7e8 | 32 of 32 | 0 | 138 (34.0 to 34.8 a set) | 83.1 | 221.8 | 1.9 minutes |
| Verilator, after | 8113165 | 32 of 32 | 0 | 176 (41.2 to 46.3 a set, 41 to 47 s each) | 99.1 | 276.2 | 2.4 minutes |

Every run printed reset_unknowns = 0 and reset_wrong = 0. The two Verilator runs are of the same cases and compile, and the second took longer because the machine carried other work then. Every case gave the same verdict in both simulators.

## CPU time case by case

Icarus on a87cd96 and Verilator on 8113165, both two cases side by side, cases only (the compiles are in the table above).

| Case | Set | Icarus verdict | Icarus CPU-s | Verilator verdict | Verilator CPU-s |
|---|---|---|---|---|---|
| cold_start | logic_ss_hot | pass | 132.9 | pass | 6.9 |
| cold_start | logic_ff_cold | pass | 151.3 | pass | 8.2 |
| cold_start | logic_tt | pass | 179.7 | pass | 10.5 |
| wide_held_high | logic_tt | pass | 178.2 | pass | 10.5 |
| out_of_band | logic_out_of_band | pass | 120.7 | pass | 6.9 |
| warm_reset_codes | logic_tt | pass | 178.8 | pass | 10.3 |
| control_in_calibration | logic_tt | pass | 74.7 | pass | 4.3 |
| warm_reset_failed | logic_out_of_band | pass | 133.0 | pass | 7.5 |
| band_step_sweep_100 | logic_tt | pass | 67.9 | pass | 3.9 |
| band_step_sweep_103 | logic_tt | pass | 65.5 | pass | 4.0 |
| band_step_sweep_106 | logic_tt | pass | 49.1 | pass | 2.9 |
| band_step_sweep_109 | logic_tt | pass | 49.2 | pass | 3.0 |
| channel_changes | logic_tt | pass | 31.1 | pass | 2.1 |
| band_step_sweep_112 | logic_tt | pass | 63.1 | pass | 4.0 |
| channel_changes | logic_ss_hot | pass | 33.6 | pass | 1.9 |
| channel_changes | logic_ff_cold | pass | 34.7 | pass | 2.0 |
| prescaler_slip | logic_tt | pass | 7.8 | pass | 0.4 |
| prescaler_slip | logic_ss_hot | pass | 7.8 | pass | 0.4 |
| stopped_mon_clk | logic_tt | pass | 38.4 | pass | 2.3 |
| prescaler_slip | logic_ff_cold | pass | 7.2 | pass | 0.4 |
| acquisition_stall | logic_tt | pass | 8.5 | pass | 0.6 |
| acquisition_stall | logic_ss_hot | pass | 8.5 | pass | 0.6 |
| acquisition_stall_never | logic_tt | pass | 6.4 | pass | 0.6 |
| acquisition_stall | logic_ff_cold | pass | 7.9 | pass | 0.6 |
| latch_recovery | logic_ss_hot | pass | 12.3 | pass | 0.8 |
| latch_recovery | logic_tt | pass | 13.0 | pass | 0.8 |
| wide_in_lock | logic_tt | pass | 6.9 | pass | 0.5 |
| latch_recovery | logic_ff_cold | pass | 11.6 | pass | 0.8 |
| warm_start | logic_tt | pass | 4.8 | pass | 0.3 |
| warm_start_quick | logic_tt | pass | 5.4 | pass | 0.3 |
| channel_three | logic_tt | pass | 8.1 | pass | 0.5 |
| reset_in_acquisition | logic_tt | pass | 5.6 | pass | 0.3 |
| all 32 | | 32 pass | 1703.7 | 32 pass | 99.1 |

## Planted fault band_search

tests/faults/band_search.patch was applied to a copy of each tree and the whole bench run there.

| Run | Tree | Cases passed | failures | calibration_failures | cpu_s |
|---|---|---|---|---|---|
| Icarus | a87cd96 with the patch | 21 of 32 | 11 | 11 | 2402.7 |
| Verilator | 808c7e8 with the patch | 21 of 32 | 11 | 11 | 232.0 |

The same 11 cases failed in both, each with the same reason (for example `channel 0 stores band 1, expected 2` in cold_start on logic_ss_hot): the three cold starts, wide_held_high, out_of_band, control_in_calibration and the five band step sweeps. warm_reset_codes and warm_reset_failed passed in both.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| The bench did not compile | Verilator takes no defparam with more than one dot (`model.filter.PUBLISH_STEP`) | koulock_model has a parameter FILTER_PUBLISH_STEP, passed to the filter, which the bench sets to 100 ps on its instance. Its default keeps the filter's 10 ps for every other bench. |
| warm_start on logic_tt failed (`locked not within 619 cycles`), with vctl swinging by 0.4 V | A product with `$realtime` as a factor truncates `$realtime` to whole picoseconds in Verilator 5.046 (its cast pass puts an integer cast on the operand), so the filter, the pumps, the indicator and the delay line stepped on a picosecond grid. Reading `$realtime` into a variable first did not help, since Verilator folded the variable back into the product. | The model multiplies `($realtime + 0.0)`. The sum is exact for any time, so Icarus gives the same bits. |
| The delay line's combined pulses of the first reference period were missing, and later pulses used the previous period's tap delay | Verilator 5.046 splits and reorders an always block around its delayed assignments (`combined <= #d ...`) without seeing that the forked assignments read `tap`, so the loop ran before `tap` and `line_delay` were updated | `-fno-split -fno-reorder` |
| tap15 switched one reference edge late, so the retimer's output was inverted | Verilator keeps one value for each delayed assignment statement. A statement that runs again before its delay has passed overwrites the pending value. tap15's delay is 30 ns, longer than the 16 ns half period. | One delayed assignment for each edge, with constant values (`posedge` to 0, `negedge` to 1). The other delayed assignments of the model are shorter than the time between their triggers. |
| No reset edge at 1 ps | `rst_n = 1'bx` reads as 0 in Verilator, so its fall at 1 ps is no change | rst_n starts high and falls at 1 ps. Icarus sees a fall at 1 ps as before, and no flop has a clock edge before it. |
| The bench did not compile | A comment line that starts with the word verilator is a Verilator pragma | The comments were reworded. |
| Width warnings stopped the compile | The bench's address and code sums widen and narrow as the language defines | lint_off WIDTHEXPAND and WIDTHTRUNC in the bench alone. Every other warning still stops the compile. |

`--no-sched-zero-delay` is given because no delay of the model or the bench is zero. A zero delay at run time stops the run, which fails the case.

## What differs between the two simulators

The model alone (koulock_stimulus on tests/cases/model_channel2.svh, 2.5 us, 808c7e8's model built by Verilator with -fno-split -fno-reorder against Icarus) gave the same 79 divider edges within 0.42 ps and 0.001 ps at the end, the same 78 reference edges, and vctl within 0.14 mV with the same last value (0.806003 V). Verilator also records a `wide` event at time zero, from its first evaluation of the initial values.

In the logic bench 13 of the 32 cases printed notes that differ from Icarus. Lock times differ by at most one reference cycle (for example 8.70 against 8.74 us), acquisition starts by at most 0.09 us (246.91 against 246.82 us on logic_out_of_band), stored pump codes by one step (46 against 47 on channel 0 of logic_ff_cold, 59 against 60 on channel 1 of logic_out_of_band, within the bench's three), and the cycles to 0.1 % in channel_changes by one to three. The ring, the filter and the bench's samples run at the same instants (every 20 ps and 100 ps, and the reference edges fall on that grid), and the two simulators order those processes differently. No verdict differs.

The bench's check that a register read is not unknown can't fire in Verilator. The reset test in Icarus checks the unknowns.

## Icarus keeps working

`make model` builds and runs as before, and its model_record.txt (model_channel2) is byte for byte that of a87cd96's model. Icarus still compiles the changed bench with the changed model, and four cases on logic_tt (warm_start, reset_in_acquisition, prescaler_slip, channel_three) printed the same lines as on a87cd96, byte for byte but for the path in the `$finish` line. The other 28 cases were not rerun in Icarus, and neither were the relock runs of the model bench. `python3 -m pytest -q tests` passed (391 tests).
