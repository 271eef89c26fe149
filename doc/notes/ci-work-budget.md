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
| a bench under signoff runs one program at a time | this note, below | 15,926 to 14,919 CPU-s of the benches, loop 4223 to 3484, step 2885 to 2429 |
| a deck that a bench has run already is not run again | this note, below | 4 to 5 ring runs a corner in the model bench, where two channels' calibrations measure the same band and vctl |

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
| 9394463 | 30.52 before, 30.86 and 30.81 after | 15,561 | 510 or 505 | 2290 | 75.0 or 74.3 | 1960 | 311 | 1174 |
| beb80ec, model bench stopped | 35.94 and 38.90 before | 21,186 | 589 or 545 | 3311 | 92.1 or 85.1 | 2777 | 482 | 1642 |

f3a93c3 holds the logic bench in Verilator, the faults aimed at one corner with pump_mirror_fingers still on the model bench, the model bench's set taking channel 2's calibration runs, and the operating point guesses. e80e079 adds pump_mirror_fingers on the pump bench, every channel calibrated at the logic's prescaler select and the set taking every channel's calibration runs. The yardstick read 32.03 s before the first and 31.44 s before the second, and 31.80 s after the second. 46c6eb2 differs from e80e079 in documents, the plot script and one function that the calibration now shares, and read every bench figure of e80e079 to the digit. Its yardstick read 34.95 s before and 32.08 s after, on the same quiet machine, so a single reading carries some 10 % of its own. The bench figures of both rehearsals agree to every digit printed but at ss_hot's channels 0 and 1 and the model's channels 0 and 1, whose codes or lock runs the prescaler select moved (calibration-logic-rule.md). Each bench's CPU time, three corners summed, is in the README (CPU time and CI time).

## What the load does

The loop bench ran the same decks at tt in both rehearsals and took 1717 and 1477 CPU-s, and 1244 CPU-s beside the model bench alone on the machine (`signoff sim`, c3f5c36). Eight benches at once, some of them with runs side by side inside, slow every run, so a CPU figure carries some 15 % of the machine's load between rehearsals and some 40 % between a loaded machine and a light one. The rows' wall clock follows their CPU time over eight: the benches' wall clocks summed to 16,572 s in e80e079, 2072 s over eight cores, against the rows' 2105 s.

## One program at a time under signoff

signoff runs a bench or a mismatch sample on each of the 8 cores. Several benches then ran programs of their own side by side: the loop bench its settling run beside its transistor chain, and its two transistor runs beside each other, the step bench its line and fit runs, the model bench its three channels' fits and its parameter set, and the osc, dividers and indicator benches two runs at a time. The machine then held more programs than cores.

Copies of one deck were run at once on the quiet machine to see what that costs: the loop bench's transistor run at tt (rehearsal of 46c6eb2) cut to 30 ns, one ngspice thread each, user CPU by /usr/bin/time.

| Copies at once | User CPU of each copy, s |
|---|---|
| 1 | 16.26 |
| 8 | 17.24 to 19.11 |
| 16 | 23.22 to 28.53 |

Eight copies on eight cores cost some 14 % more than one alone, and sixteen some 46 % more than eight. So a bench that runs under signoff (benches/sim.py, program_slots) now starts one program at a time, and its threads wait for the slot. Outside signoff a bench runs one program a core, as before. No deck changed.

A bench also no longer runs a deck twice. Two channels of the model bench calibrate at the same prescaler select, so where both measure the same band at the same vctl, the second now takes the first one's run (Bench.run). At tt that is four ring runs of 26, at ss_hot two and at ff_cold five, some 5 CPU-s each.

The clean-clone rehearsal of 9394463 (yardstick 30.52 s before it, 37.45, 30.86 and 30.81 s after it, the first of those read as the machine came quiet) read all 1253 bench figures of 46c6eb2 to the digit, with the same 60 of 65 items and 3 of 3 faults.

| Bench, CPU-s, three corners summed | 46c6eb2 | 9394463 | 9394463 at tt, ss_hot, ff_cold |
|---|---|---|---|
| loop | 4223 | 3484 | 1174, 1017, 1293 |
| dll, 48 samples | 3564 | 3900 | 67 to 210 a sample |
| step | 2885 | 2429 | 786, 728, 915 |
| model | 2531 | 2357 | 753, 705, 899 |
| osc | 845 | 853 | 290, 259, 304 |
| pump | 784 | 810 | 264, 250, 296 |
| indicator | 545 | 547 | 182, 177, 188 |
| dividers | 332 | 331 | 109, 104, 119 |
| logic | 218 | 207 | |
| faults' reruns | 735 | 787 | osc 308, logic 215, pump 264 |

The benches that had run programs side by side took 6 to 18 % less CPU time, and the delay line's samples, which always ran one program each, took 9 % more. CI's user CPU fell by 6 %, from 16,496 to 15,561 s. The wall clock stayed (2290 s): the rows took 1960 s, 48 less, and the faults, which now run their benches' programs one at a time on an emptier machine, 311 s, 61 more.

## The first runs at ff_cold

The loop bench's first run at ff_cold took 79 CPU-s where its transistor runs, of the same circuit and nearly the same start, take 7 Newton steps for their operating point. Each Newton step of the operating point cost about 80 ms against 1.5 ms for a step of the transient: ngspice's load of a step of the operating point grows with the nodes that carry an .ic or a .nodeset (395 and 189 here). The first run's guess comes from the alignment run, which has the pumps off, and from it the operating point fell back to dynamic gmin stepping, 889 Newton steps. Runs of the first run's deck from the rehearsal of 46c6eb2, outside the bench, showed where the guess fails.

| Guess of the first run at ff_cold | Newton steps of the operating point | User CPU, s |
|---|---|---|
| as in the bench, from the alignment run | 889 | 79.1 |
| no .nodeset | 522 | 70.9 |
| every node from the transistor run's operating point | 8 | 5.7 |
| the wide PFD's 8 latch nodes from the transistor run's operating point, the rest as in the bench | 31 | 10.8 |
| the pumps' 8 nodes that differ from the transistor run's, the rest as in the bench | 889 | 86.4 |

The wide PFD's latches are the whole cause. The transistor runs leave the wide PFD wherever the operating point puts it: with dn high at tt, with up high at ss_hot and with both low at ff_cold (operating points of the transistor runs of 46c6eb2). The wide pump is off in those runs, so the state moves no charge into vctl, and it reaches the lock indicator for at most one 4 ns cycle of the wide PFD. A guess for those latches changes which state the operating point finds, and so the runs' start at tt and ss_hot, and a defined start (the wide PFD idle, like the narrow one) would need its latches set for the levels of combined and prescaled at the start instant. It saves some 70 CPU-s in each of the loop and step benches at ff_cold, and is not made here (signoff/pending, transistor_start_wide_pfd).

## What stands between the tree and 400 yardsticks

About 3200 CPU-s of 15,561, at 30.8 s, and about 1700 to 450 yardsticks. The table below was read on e80e079, before the program slots. The parts below were read for a further cut, and none was made:

| Part | CPU-s in e80e079 | What would shorten it |
|---|---|---|
| dll, 48 samples | 3729 | a shorter settle run, which can't be shown within 2 ps since the run repeats to about 10 ps between its last windows |
| loop, three corners | 4455 | the settling run (1.0 us, the logic co-simulated) and the two transistor runs of ten cycles that the rows name |
| step, three corners | 3015 | the step run of 1.25 us from rest, eight baseline cycles and the two steps |
| model, three corners | 2610 | the parameter set's table points that no calibration measured (35 of 56 at tt) and the noise budget's kick run |
| first runs at ff_cold | 84 in the loop bench, 72 in the step bench | an operating point guess that converges at ff_cold, where tt takes 12 and 8 |
| osc, pump, indicator, dividers | 2508 | nothing found |

Two further levers were read and not made. The specification lets the settling run take behavioural dividers as well as a behavioural oscillator, fitted to their benches at the corner. divider8 and monitor_divider are 196 of the settling run's some 1000 transistors, and the loop bench's settling run (470 to 515 CPU-s a corner) and the step bench's step run (546 to 585) hold them on transistors. A behavioural divider moves the retimed and divided edges by its fitted delay's error, and so the static phase figures, which must stay within 1 ps. The delay line's samples could settle with ngspice's default truncation until their measured periods, at some 60 % of the CPU time, but that changes each sample's path into lock, which moves its edge error by the 10 to 20 ps it wanders by within one run.


## The rehearsal of beb80ec

The rehearsal of beb80ec ran the ring fed from beta_bias, with the replica loop's zero, 10 % wider loads and tail, the two osc rows at crossings, the drawn cell's checks and the noise budget's new entries. It ended in SIGNOFF FAIL, since the model bench stopped at every corner in its noise budget (doc/notes/noise-kick-converter-step-floating.md), and all three faults were caught. Its CPU time can't be set against the budget. The machine ran slower that hour: the yardstick read 34.55, 32.33, 35.94 and 38.90 s on the quiet machine before it, and the dividers and indicator benches, whose decks did not change, took 475 and 804 CPU-s against 331 and 547 in the rehearsal of 9394463, 43 and 47 % more. The model bench's 2357 CPU-s of 9394463 are missing from it, since it stopped early. Scaled by the dividers' and indicator's 1.46, the loop, step and osc benches at the three corners took what they took in 9394463 (3550, 2420 and 790 CPU-s), and the two osc runs at crossings added 865 CPU-s, about 590 at that machine's speed, some 19 yardsticks.

## The rehearsal of c8de39c

The clean-clone `.ci/run` of c8de39c ran the ring as it now stands, with every row of the model bench. It ended in SIGNOFF OPEN with exit 0, 65 of 70 spec items met (the five flow rows open on signoff/pending) and 3 of 3 faults caught. It took 20,599 s of user CPU and 3111 s of wall clock (rows 2682 s, faults 375 s), with the loop bench at 1744 CPU-s at tt.

| Yardstick reading | s | User CPU, yardsticks | Wall clock, yardsticks |
|---|---|---|---|
| before the run, first | 37.80 | 545 | 82.3 |
| before the run, second | 34.51 | 597 | 90.1 |
| quiet machine, two hours after | 33.21 | 620 | 93.7 |
| quiet machine, three hours after | 31.64 | 651 | 98.3 |

On any reading it misses 450 yardsticks of user CPU, and on the quiet readings it misses 90 of wall clock.

The machine's speed moved within the run. The delay line's lock run (the loop bench's line run), whose deck did not change, took 97 CPU-s at tt against 69 in the rehearsal of 9394463, 40 % more, while the dividers and indicator benches took 12 and 11 % more. The loop bench's settling run took 739 CPU-s at tt against 416. To tell the ring's cost from the machine's, the two rehearsals' own settling decks at tt were run again side by side on the quiet machine, with ngspice alone under /usr/bin/time:

| Deck | CPU-s in its rehearsal | CPU-s run again, both at once |
|---|---|---|
| settling run of 9394463, the earlier ring's fit, code 71 | 416 | 464 |
| settling run of c8de39c, the new ring's fit with the second-order lag, code 44 | 739 | 470 |

The new ring's fit, its second-order lag and its code cost the settling run about 1 %. A settling run of the present tree with the lag's damping at the fit's ceiling (a single pole) took 660 CPU-s against 637 with the fitted damping, through the bench's own code at tt with two runs at once, so the second-order lag is no lever either. The rise from 505 to 597 or more yardsticks is mostly the machine's, which the yardstick follows only in part, and the rest is the two osc runs at crossings (679 CPU-s in this run) and the ring benches' heavier decks, which this comparison does not separate bench by bench.

## The rehearsal of 6134f43

The clean-clone `.ci/run` of 6134f43 is the first with the drawn ring: the benches that hold the ring run its extraction with merged fingers, and make test adds the ring's layout, its two cells' checks and signoff/ring_oscillator.toml. It ended with exit 0 in 3615 s of wall clock and 22,486 s of user CPU, rows 2983 s and faults 532 s, with the loop bench at 1686 CPU-s at tt.

| Yardstick reading | s | User CPU, yardsticks | Wall clock, yardsticks |
|---|---|---|---|
| before | 37.15 | 605 | 97.3 |
| before, again | 35.22 | 638 | 102.6 |
| after | 41.02 | 548 | 88.1 |
| after, again | 39.92 | 563 | 90.6 |

No reading came near the quiet machine's 30.5 s. The delay line's 48 samples, whose decks did not change, took 4531 CPU-s against 3767 in the rehearsal of c8de39c, 20 % more. The benches that hold the ring took 15,499 CPU-s against 14,800, 5 % more.

The flat extraction alone would have cost far more. It gives each finger a device of its own, 388 transistors against the schematic's 60, and the osc bench took 1081 CPU-s at tt on it (signoff sim, same tree). benches/extraction.py merges the fingers that share their four nets, model, W and L into one device with m copies, which gave the same frequency and current to nine digits on band 7's sweep point in 0.38 of the CPU time, and the osc bench took 513 CPU-s at tt in this rehearsal. signoff/ring_oscillator.toml's checks report 63 s in all (DRC 10, LVS 4, extraction 4, the ring bench 37, the fault 8), and the two cells' checks 10 s. The time of make layout and make extract was not measured apart.
