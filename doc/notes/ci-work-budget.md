# CI's work in yardsticks: the levers measured, and what stands between the tree and the budget

CI's whole work, rows and faults' reruns, is held to a budget in yardsticks (design review, C3): at most 400 yardsticks of user CPU and 80 of wall clock on 8 cores as the first step, 450 and 90 once the drawn ring, the flow and the crossings are in. The yardstick is `../shared/yardstick/run`, the analysis time of one fixed sky130 deck on one thread, read on a quiet machine before each rehearsal. A rehearsal is a clean clone of the tree, the shared folder beside it without write bits, an empty HOME, CI=true and `time bash .ci/run`.

## Failure

The clean-clone CI run of a87cd96 took 22,600 s of user CPU, 741 yardsticks at 30.5 s, and 3381 s of wall clock, 111 yardsticks, on 8 cores, with the loop bench at 1454 CPU-s at tt. On a machine 2.4 times slower that passes CI's 120 minutes, and the drawn ring and the flow are still to come.

## Cause

Every core is busy through the rows, so the rows' wall clock is their CPU time over eight: in the rehearsal of f3a93c3 the benches' wall clocks summed to 19,142 s, 2393 s over eight cores, and the rows took 2428 s. The faults ran after the rows, one corner each, with the longest (the model bench at tt) setting their 466 s. The logic bench's 32 cases in Icarus took 1540 to 1827 CPU-s. The rest is the transistor benches' runs, at three corners each, and the 48 mismatch samples of the delay line.

## Levers kept

| Lever | Note | Saving, as measured there |
|---|---|---|
| logic bench in Verilator, the reset test in Icarus, 32 cases with the same verdicts | logic-bench-verilator.md | 1704 to 199 CPU-s on the committed sets |
| each fault aimed at a typical-corner copy of its row: band_bits at osc_band_order_typical, pump_mirror_fingers at pump_icp_r_typical | this note, below | two corners of osc and all three of model, then the model bench for the pump bench |
| the model bench's parameter set takes the bench's reset pulse and every channel's calibration runs, and the kick schedule's period comes from its own run, so no second kick run | model-bench-one-set-of-runs.md | 7, then 21 of 56 table points, 401 to 295 CPU-s of the set's runs at tt |
| loop and step runs start their operating point from an earlier run's | loop-step-levers.md | about 42 CPU-s on the loop bench and 30 on the step bench at tt |

## Levers tried and not kept

The delay line's mismatch samples started held, with the control moved at two checks before the loop went free (dll-sample-settling.md). Only 15 of the 48 samples read within 2 ps of the free start, and the retries took back the saving. The free settle run itself repeats to about 10 ps between its last three windows, so a shorter settle can't be shown within 2 ps of today's on the bench's own figure.

## pump_mirror_fingers at the pump bench

The fault doubles every slice of pump_narrow's output mirror. The model bench at tt read a narrow bandwidth of 4.38 to 4.62 MHz with it (rehearsal of f3a93c3), and took 954 CPU-s and 466 s of wall clock, the longest of the faults' reruns. The pump bench measures the same pump's Icp R at code 44: on a patched copy (`make netlist`, then `signoff sim signoff/koulock.toml pump --corner tt`, schematic) it read 0.861 V against 0.433 V, past the limit of 0.48 V, and wide_ratio read 4.00 against 7.96, in 311 CPU-s. The fault now names pump_icp_r_typical, a copy of pump_icp_r_high at tt.

## Rehearsals

| Rehearsal | Yardstick, s | User CPU, s | User CPU, yardsticks | Wall clock, s | Wall clock, yardsticks | Rows, s | Faults, s | Loop bench at tt, CPU-s |
|---|---|---|---|---|---|---|---|---|
| a87cd96 | 30.5 | 22,600 | 741 | 3381 | 111 | 2251 | 1102 | 1454 |
| f3a93c3 | 32.03 | 20,142 | 629 | 2925 | 91.3 | 2428 | 466 | 1717 |
| e80e079 | 31.44 | 17,191 | 547 | 2389 | 76.0 | 2105 | 266 | 1477 |
| 46c6eb2 | 34.95 before, 32.08 after | 16,496 | 472 or 514 | 2281 | 65.3 or 71.1 | 2008 | 250 | 1400 |

f3a93c3 holds the logic bench in Verilator, the faults aimed at one corner with pump_mirror_fingers still on the model bench, the model bench's set taking channel 2's calibration runs, and the operating point guesses. e80e079 adds pump_mirror_fingers on the pump bench, every channel calibrated at the logic's prescaler select and the set taking every channel's calibration runs. The yardstick read 32.03 s before the first and 31.44 s before the second, and 31.80 s after the second. 46c6eb2 differs from e80e079 in documents, the plot script and one function that the calibration now shares, and read every bench figure of e80e079 to the digit. Its yardstick read 34.95 s before and 32.08 s after, on the same quiet machine, so a single reading carries some 10 % of its own. The bench figures of both rehearsals agree to every digit printed but at ss_hot's channels 0 and 1 and the model's channels 0 and 1, whose codes or lock runs the prescaler select moved (calibration-logic-rule.md). Each bench's CPU time, three corners summed, is in the README (CPU time and CI time).

## What the load does

The loop bench ran the same decks at tt in both rehearsals and took 1717 and 1477 CPU-s, and 1244 CPU-s beside the model bench alone on the machine (`signoff sim`, c3f5c36). Eight benches at once, some of them with runs side by side inside, slow every run, so a CPU figure carries some 15 % of the machine's load between rehearsals and some 40 % between a loaded machine and a light one. The rows' wall clock follows their CPU time over eight: the benches' wall clocks summed to 16,572 s in e80e079, 2072 s over eight cores, against the rows' 2105 s.

## What stands between the tree and 400 yardsticks

About 4600 CPU-s of 17,191, at 31.44 s. The parts below were read for a further cut, and none was made:

| Part | CPU-s in e80e079 | What would shorten it |
|---|---|---|
| dll, 48 samples | 3729 | a shorter settle run, which can't be shown within 2 ps since the run repeats to about 10 ps between its last windows |
| loop, three corners | 4455 | the settling run (1.0 us, the logic co-simulated) and the two transistor runs of ten cycles that the rows name |
| step, three corners | 3015 | the step run of 1.25 us from rest, eight baseline cycles and the two steps |
| model, three corners | 2610 | the parameter set's table points that no calibration measured (35 of 56 at tt) and the noise budget's kick run |
| first runs at ff_cold | 84 in the loop bench, 72 in the step bench | an operating point guess that converges at ff_cold, where tt takes 12 and 8 |
| osc, pump, indicator, dividers | 2508 | nothing found |
