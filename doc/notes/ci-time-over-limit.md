# CI: the run passed its limit of 120 minutes

The clean-clone `.ci/run` of the tree with pump_narrow's follower was stopped by CI at 7200 s, in `signoff run`, with the delay line's mismatch samples, the step bench at ff_cold and the planted fault still to finish. Nothing failed. The benches had simply grown past what eight cores do in two hours.

## Where the time went

CPU-s from the logs of that run and of a rehearsal of the same tree (schematic, 8 benches side by side):

| Bench | Runs | CPU-s a run | CPU-s in all |
|---|---|---|---|
| dll | 48 mismatch samples | 366 to 626 | about 21600 |
| step | 3 corners | 4068 to 4815 | about 13300 |
| loop | 3 corners | 3666 to 4617 | 12236 |
| model | 3 corners and 3 for the fault | 690 to 792 | about 4400 |
| pump, osc, indicator, dividers | 3 corners each | 164 to 794 | about 4800 |

That is about 56000 CPU-s, or 117 minutes on eight cores kept busy, before netlisting, the model build and pytest. The step bench alone takes over an hour on one core, so it also sets the shortest possible run.

## Cause

Two things grew. The step bench's phase step had moved from reference cycle 36 to 52, which added 0.5 us to a 2.7 us run of the whole top. The dll samples were already half of the total, and half of each sample went into cells that do nothing there. The reference side's deck carries the top's loads (both PFDs and divider8's reference input), and in this bench each PFD's feedback and divider8's clock sit low, so those cells never switch. They are 40 % of the deck's devices, and ngspice evaluates every device at every time point. A 128 ns piece of sample 1's settle run at tt took 76 s of analysis with the cells and 39 s without them.

## Fix

A sample now first runs the load cells alone (benches/decks/reference_loads.sp), each net driven with its edges in lock, and takes for each cell the capacitance that draws the same charge an edge, averaged over rising and falling edges after the PFDs' first two reference edges. Its estimate and settle runs then carry those capacitors in place of the cells. The nominal run and the loop and step benches keep the cells. The capacitances are about 6.0 fF on combined and on ref_retimed and 0.70 to 0.87 fF on ref_clk (a divider8 reference input is a single small gate).

| Sample (seed) | Edge error with the cells, ps (schematic, clean-clone run of 969a59f) | With the capacitors, ps (schematic, `signoff sim`, 2 samples a corner) |
|---|---|---|
| tt 1 | 126.7 | 135.6 |
| tt 2 | 99.8 | 102.8 |
| ss_hot 1 | 157.3 | 156.9 |
| ss_hot 2 | 139.4 | 142.0 |
| ff_cold 1 | 102.9 | 119.9 |
| ff_cold 2 | 96.3 | 107.5 |

The differences lie within what the bench repeats to. A sample is judged settled when its control moves by less than 0.5 mV over the four measured periods, some 35 ps of line delay, and the worst spacing moves with it. The settle run of tt sample 1 with the capacitors, started from the earlier run's control (0.4025 V) instead of its own estimate (0.4020 V), read 121.8 ps (a copy of the sample's deck run outside the bench). The samples with the capacitors took 207 to 250 CPU-s each, eight runs side by side, against 366 to 626.

The loads run records 2.1 reference periods at a 50 ps step limit (about 8 CPU-s). A 20 ps limit moved the three capacitances by less than 1 %.

The step bench's phase step goes back to cycle 36. With pump_narrow's follower the run drifts by 0.57 ps a cycle at ss_hot and 0.39 at ff_cold there, and the step rows hold with the model's narrow halves as the loop sees them (doc/notes/step-model.md).

## The rehearsal, and what followed it

A clean-clone `.ci/run` of the tree with both changes (commit ba2b3d2, schematic netlists, shared/ beside it, HOME empty, CI=true, nothing else on the machine until its last twelve minutes) took 105 minutes: 90 for the rows, 12 for the planted fault's three model runs, and 3 for the set-up and pytest. Every row but one ended as before or on the pending list, and the fault was caught. The delay line's samples took 149 to 348 CPU-s each. Sample 5 at ff_cold failed: its control still moved by 0.746 mV over the four measured periods. In that run the control of every ff_cold sample wandered by 0.1 to 0.9 mV over four periods well after it had settled, and sample 5's did so above the judge's 0.5 mV. The same deck run for 36 periods settled to 0.428 mV over its last four and read 65.3 ps. A sample that has not settled after 16 periods now runs once more from its start for 32, and the judge is unchanged. Through the bench, in a `signoff sim` run of ff_cold samples 1 to 5, sample 5 read the same 65.3 ps at 644 CPU-s, and samples 1 to 4 repeated the rehearsal to the last digit.

The three channel fits of the model bench share no run, so they now run side by side. The bench's figures at tt were the same to the last digit. This matters in the fault's reruns, which come last in signoff's queue and ran three model benches of about 600 CPU-s each on otherwise idle cores.

One more change was tried and not kept. With ref_retimer too replaced by the charge on its inputs (12 fF on combined, 2.3 fF on tap15), a settle run took 185 CPU-s against 224 beside it. The 48 samples moved by -18 to +49 ps against the rehearsal, ss_hot's worst rose from 169.7 to 182.6 ps, and ref_retimer switches in this bench, so its load depends on its clock's state. ff_cold sample 1 read 84.7, 102.9, 119.9 and 133.7 ps over four variants of the deck, so at ff_cold the bench repeats to no better than some 25 ps.

Nor was a shorter settle. With 12 periods before the four measured, and the retry at 32, five of the 43 samples that a `signoff sim` run had reached (ss_hot 13, ff_cold 1, 5, 7 and 11) needed the retry, which took back what the shorter runs saved. The 16 samples at tt read -3 to +10 ps against the runs of 16 periods.

## The next landing, and the step bench as the floor

The landing of 627921d (the changes above) failed after 6041 s, and a clean-clone rehearsal of the same commit showed why: the pump bench ran past its time-out of 15 minutes at tt and ss_hot among the eight benches (doc/notes/ci-bench-time-outs.md). That rehearsal took 90.5 minutes, with the two pump runs ended early and the fault's three model runs, side by side now, in 353 s.

Its wall clock shows where the floor lies. The step bench took 66 to 77 minutes, 8 to 12 of them for its oscillator fit and line run and the rest for its run of 2.2 us, which took 2558 to 2956 CPU-s but ran for 59 to 66 minutes, because the machine carried some twelve runs on eight cores for the first hour. With the machine that loaded, CI can't end much under 80 minutes while that run keeps its length, whatever the other benches take.

What sets the run's length is the rest before the phase step. The run hands over in cycle 7 or 8, and the narrow loop then creeps back with its filter zero. The drift over the eight cycles before a step at each cycle, read from the same rehearsal's step records on the schematic (phase error of each cycle, least-squares slope):

| Phase step at cycle | 26 | 28 | 30 | 32 | 34 | 36 |
|---|---|---|---|---|---|---|
| tt, ps a cycle | 3.39 | 2.41 | 1.61 | 1.20 | 1.02 | 0.91 |
| ss_hot, ps a cycle | 2.36 | 1.79 | 1.36 | 0.84 | 0.87 | 0.96 |
| ff_cold, ps a cycle | 5.28 | 3.15 | 1.84 | 1.11 | 0.59 | 0.43 |

Rest (under 3 ps a cycle) comes at cycle 28 to 30, and a step at cycle 32 would save about 6 % of the run. A tree that differs from this one in REST_CYCLES = 32 alone ran the step bench at the three corners side by side, alone on the machine (`signoff sim`, schematic). Every step row held: phase step 1.92, 2.80 and 1.25 %, frequency step 4.94, 3.77 and 5.11 %, static difference 3.5, 29.5 and -5.3 ps, baseline drift 1.20, 0.84 and 1.11 ps a cycle, wide never rose (tt, ss_hot, ff_cold), with step runs of 2329, 2086 and 2466 CPU-s. It is not in this tree, because it has not been through a CI rehearsal. A much shorter run needs a start that is already at rest, with divider8 aligned without the wide phase, which the bench can't do while only wide and align together reload divider8.

Two more things were tried. ngspice 45 takes its options when an analysis starts: a small deck stopped halfway with `stop when`, given `option trtol=1` and resumed, took the same 11308 time points as without the change, so the delay line's samples can't settle coarsely and measure finely in one run. The loop bench's third alignment run, which only repeated the second to keep the ring's nodes, is gone: the second run writes those 160 nodes throughout, and the state it gives matched the third run's to the last digit (tt, `signoff sim`, schematic). That saves about 270 CPU-s a corner.

## The rehearsal of 9f89437

With the time-outs raised and the loop's third alignment run gone, a clean-clone `.ci/run` of commit 9f89437 ended in SIGNOFF OPEN with exit 0 after 5258 s (88 minutes): 4834 s for the rows and 406 s for the fault, which was caught. Every row's figure repeated the rehearsal of ba2b3d2 to the last digit, and ff_cold sample 5 settled with its retry. The benches took 37945 CPU-s, against about 42400 in the rehearsal of ba2b3d2. The step bench took 64 to 73 minutes of wall clock, its run alone 57 to 61 minutes for 2467 to 2778 CPU-s, the loop bench 42 to 50 minutes, the pump bench at most 17.

The run still takes longer than the project's aim of 75 minutes (pending row ci_time).

## The step run from rest, and the logic in the loop

The step run now starts at rest (doc/notes/step-run-start-at-rest.md) and lasts 1.25 us in place of 2.15. In the clean-clone rehearsal of 5e1cbaa, on a machine where the loop bench took 1601 CPU-s at tt, `.ci/run` ended in SIGNOFF OPEN with exit 0 after 2891 s (48.2 minutes): 2242 s for the rows and 629 s for the faults' four runs, both faults caught. The rehearsal of b262b04 on the same machine, with the old step run and the logic's outputs held by sources in the loop, took 3146 s with the loop bench at 1778 CPU-s at tt. The step bench fell from 1403 to 1567 CPU-s a corner to 973 to 1150, and its longest wall clock from 38 to 28.7 minutes. The loop bench, now with the logic co-simulated, fell from 1668 to 2014 CPU-s a corner to 1517 to 1755, and the benches' CPU total from 20152 to 17728 s (README, CPU time and CI time). The run still takes longer than the specification's aim of 30 minutes (pending row ci_time).
