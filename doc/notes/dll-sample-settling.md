# delay_line: a held start for the mismatch samples, tried and not kept

A mismatch sample of the dll bench (row edge_spacing, 16 samples at each of tt, ss_hot and ff_cold) runs its load cells alone, two forced estimate runs and one settle run. The estimate runs hold the control at 0.38 and 0.42 V for 1.5 periods at ngspice's default truncation tolerance and time the first reference edge through the line. The control at which that delay is one period starts the settle run, with the detector preset. The loop runs free for 16 periods and is then measured over 4, at trtol = 1. A sample whose control moves by 0.5 mV or more over the measured periods runs once more from its start, free, for 32. The settle run is some 80 % of a sample's CPU time, and most of its periods only wait for the line's bias and the loop to settle (doc/notes/dll-line-start-settling.md).

A held start was tried to cut those periods. It is not kept, and the bench is as it was on a87cd96.

## The held start

The settle run began with the control forced through a switch, so that the bias settled while the control stood still, and moved the forced control twice before it let the loop go.

| Step | Time from the first reference edge | What the run did |
|---|---|---|
| hold | 0 | control forced at the estimate's start control, detector preset |
| first check | 3.25 periods | timed the third tap16 edge against its reference edge, moved the control to a delay of one period by the estimates' slope |
| second check | 7.25 periods | took the pump's charge into the forced control over the last period, moved the control to the zero of that charge by the secant through both checks |
| release | 8.25 periods | the switch opens, the loop runs free |
| measure | 11 to 15 periods | as before, with the same 0.5 mV judge and the same retry of 32 free periods |

Each check paused the transient (`stop when time`), measured with `meas`, changed the source with `alter` and resumed. The bench recomputed both held controls from the printed measurements and failed a sample whose deck disagreed. ngspice printed "Too many iterations without convergence" at the first pause of every held run, then paused and resumed as asked. The estimate runs also started with the detector preset (below). The code stands in commit 0f9a9af.

A settle run then simulated 15 periods instead of 20.

## Results

Runs: `signoff sim signoff/koulock.toml dll --corner tt,ss_hot,ff_cold --samples 16 -j 2`, schematic, on a87cd96 (before, 18:50 to 19:21 UTC) and on 0f9a9af (after, 19:37 to 20:09 UTC), two samples at a time, with other sessions' runs on the machine throughout. Edge error is the sample's edge_error_ps. The spread is the largest less the smallest edge error of the before run's own settle record, measured over its last four periods and over the four periods ending one and two periods earlier (read from the before run's records by a script outside the project).

| Corner | Sample | Before, ps | After, ps | Difference, ps | Before: spread over its last three windows, ps | Retry before, after | CPU-s before | CPU-s after |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 128.5 | 137.9 | +9.4 | 10.2 | no, no | 74 | 73 |
| tt | 2 | 98.4 | 99.6 | +1.2 | 1.0 | no, no | 72 | 74 |
| tt | 3 | 76.3 | 82.6 | +6.3 | 10.4 | no, no | 69 | 59 |
| tt | 4 | 104.2 | 108.7 | +4.4 | 6.2 | no, no | 67 | 59 |
| tt | 5 | 49.5 | 49.7 | +0.2 | 7.6 | no, no | 64 | 56 |
| tt | 6 | 90.6 | 97.5 | +6.9 | 0.0 | no, no | 64 | 56 |
| tt | 7 | 88.7 | 88.0 | -0.7 | 0.0 | no, no | 65 | 58 |
| tt | 8 | 126.5 | 126.2 | -0.3 | 0.1 | no, no | 64 | 56 |
| tt | 9 | 89.5 | 101.8 | +12.3 | 0.3 | no, no | 73 | 54 |
| tt | 10 | 116.2 | 117.7 | +1.5 | 3.2 | no, yes | 73 | 165 |
| tt | 11 | 50.6 | 55.1 | +4.5 | 1.9 | no, no | 66 | 56 |
| tt | 12 | 86.1 | 86.7 | +0.6 | 0.0 | no, no | 68 | 55 |
| tt | 13 | 61.4 | 61.3 | -0.1 | 4.2 | no, no | 71 | 53 |
| tt | 14 | 150.8 | 160.3 | +9.4 | 2.5 | no, no | 72 | 51 |
| tt | 15 | 134.9 | 125.2 | -9.8 | 1.5 | no, no | 69 | 54 |
| tt | 16 | 121.5 | 116.9 | -4.7 | 0.0 | no, no | 69 | 56 |
| ss_hot | 1 | 159.9 | 160.8 | +0.8 | 0.0 | no, no | 57 | 49 |
| ss_hot | 2 | 137.6 | 137.1 | -0.6 | 7.6 | no, no | 57 | 50 |
| ss_hot | 3 | 122.5 | 107.0 | -15.5 | 13.1 | no, no | 70 | 50 |
| ss_hot | 4 | 140.2 | 125.1 | -15.1 | 0.0 | no, no | 68 | 50 |
| ss_hot | 5 | 56.8 | 60.3 | +3.6 | 2.1 | no, yes | 64 | 161 |
| ss_hot | 6 | 96.4 | 89.3 | -7.1 | 2.5 | no, no | 62 | 57 |
| ss_hot | 7 | 83.7 | 82.7 | -1.0 | 0.6 | no, yes | 68 | 160 |
| ss_hot | 8 | 124.8 | 127.7 | +3.0 | 4.6 | no, yes | 69 | 161 |
| ss_hot | 9 | 138.9 | 147.3 | +8.4 | 0.0 | no, no | 64 | 50 |
| ss_hot | 10 | 132.3 | 141.5 | +9.3 | 3.6 | no, no | 62 | 59 |
| ss_hot | 11 | 68.3 | 65.9 | -2.4 | 3.4 | no, no | 72 | 55 |
| ss_hot | 12 | 99.5 | 90.6 | -8.9 | 2.8 | no, no | 71 | 54 |
| ss_hot | 13 | 91.0 | 80.4 | -10.6 | 0.0 | no, no | 93 | 57 |
| ss_hot | 14 | 169.7 | 165.5 | -4.3 | 0.0 | no, no | 94 | 56 |
| ss_hot | 15 | 169.1 | 170.7 | +1.5 | 0.0 | no, no | 99 | 58 |
| ss_hot | 16 | 148.4 | 133.5 | -14.9 | 0.0 | no, no | 96 | 59 |
| ff_cold | 1 | 84.7 | 98.8 | +14.2 | 14.7 | no, no | 80 | 62 |
| ff_cold | 2 | 96.9 | 97.5 | +0.6 | 4.9 | no, no | 80 | 60 |
| ff_cold | 3 | 70.6 | 79.0 | +8.4 | 0.4 | no, no | 73 | 56 |
| ff_cold | 4 | 103.6 | 122.5 | +19.0 | 6.9 | no, no | 72 | 56 |
| ff_cold | 5 | 65.3 | 74.5 | +9.2 | 0.3 | yes, yes | 180 | 233 |
| ff_cold | 6 | 90.6 | 98.5 | +7.9 | 0.2 | no, no | 79 | 61 |
| ff_cold | 7 | 92.7 | 90.0 | -2.7 | 7.2 | no, no | 76 | 96 |
| ff_cold | 8 | 132.1 | 132.7 | +0.7 | 2.2 | no, no | 75 | 98 |
| ff_cold | 9 | 71.6 | 77.1 | +5.4 | 4.6 | no, no | 76 | 92 |
| ff_cold | 10 | 120.7 | 120.9 | +0.2 | 0.0 | no, no | 72 | 92 |
| ff_cold | 11 | 53.6 | 56.3 | +2.7 | 0.0 | no, no | 77 | 98 |
| ff_cold | 12 | 96.7 | 92.7 | -4.0 | 6.6 | no, no | 80 | 105 |
| ff_cold | 13 | 61.8 | 64.1 | +2.3 | 0.0 | no, no | 85 | 101 |
| ff_cold | 14 | 134.3 | 135.1 | +0.8 | 3.3 | no, no | 88 | 100 |
| ff_cold | 15 | 100.5 | 114.7 | +14.2 | 13.5 | no, no | 99 | 110 |
| ff_cold | 16 | 85.6 | 88.1 | +2.5 | 1.6 | no, no | 85 | 100 |

| | Before | After |
|---|---|---|
| worst at tt | 150.8 ps (sample 14) | 160.3 ps (sample 14) |
| worst at ss_hot | 169.7 ps (sample 14) | 170.7 ps (sample 15) |
| worst at ff_cold | 134.3 ps (sample 14) | 135.1 ps (sample 14) |
| samples that retried | 1 (ff_cold 5) | 5 (tt 10, ss_hot 5, 7 and 8, ff_cold 5) |
| periods simulated at trtol = 1 | 996 | 900 |
| CPU-s of the load runs, same decks | 162 | 186 |
| CPU-s of the estimate runs | 389 | 442 |
| CPU-s of the settle runs | 2983 | 2503 |
| CPU-s of the retries | 104 | 603 |
| CPU-s in all (sum of cpu_s) | 3643 | 3741 |
| wall clock, 2 samples at a time | 31.4 minutes | 31.9 minutes |

The load runs are the same decks in both, and took 15 % more CPU time in the after run, so the machine was that much busier then. Even so the held settle runs took 16 % less, but the four extra retries took back all of it.

## Why it is not kept

Only 15 of the 48 samples read within 2 ps of the before run, the worst at tt rose by 9.4 ps, and the retries cost more than the shorter settle runs saved.

The second check came too early. The bias follows a step of the control over more than four periods, so at the second check the line was still slowing after the first step of 13 to 16 mV, and the secant through a charge that was still falling overshot. At ss_hot samples 5, 7 and 8 were released 0.8 to 1.1 mV below the control at which their loops came to rest, and their controls still climbed through the measured periods. A later second check costs the periods it was meant to save.

The 2 ps bound is also finer than the before run repeats within itself. In 24 of its 48 samples the edge errors over the last four periods and over the four periods ending one and two periods earlier span more than 2 ps, up to 14.7 ps (ff_cold sample 1), while the control moves by less than 0.5 mV. The worst spacing of a period follows the line's static error, which wanders by some 10 to 20 ps from period to period at each corner. A start that changes a sample's path into lock moves its figure by as much, whichever start it is. Of the 24 samples whose own spread is 2 ps or less, 16 still moved by 2 ps or more: a changed path into lock changed where the line sat over the measured periods.

## The detector in the estimate runs

The estimate runs do not preset the detector, so it starts from whatever operating point ngspice finds for its latches. With the control forced at 0.401 V in tt sample 1, where the first tap16 edge comes 70 ps before the second reference edge, early stood high from the operating point until 64.9 ns, two periods of pump current, and the first and second edge delays read 31.936 and 32.460 ns. Preset as in the settle run, the same run read 31.933 and 32.401 ns, with no pump pulse longer than 1.1 ns. bias_line moved by 0.39 and 0.31 mV in these runs, which carry the reference side's loads as capacitors, not by the 12 mV of the earlier forced run at 0.407 V (doc/notes/dll-line-start-settling.md, section on the cause). These are schematic runs of the bench's estimate deck made outside the bench, 3.4 periods long with bias_line, early and late recorded.

With the preset in both estimate runs (the after run above), the first edge's delay moved by up to 179 ps at tt and 166 ps at ff_cold, not at all at ss_hot, and the start control moved by -1.37 to +4.54 mV, by more than 0.1 mV in 17 of the 48 samples. So the unpreset start does disturb the estimate, and by more than the period-long pulse alone suggests. A run of the preset alone, with the bench otherwise as on a87cd96, is below.

Run: the same `signoff sim` command on a87cd96 with the preset added to the estimate runs alone (20:12 to 20:50 UTC, two samples at a time, on a busier machine, so its CPU-s are left out).

| Corner | Sample | Before, ps | Preset, ps | Difference, ps | Retry before, preset |
|---|---|---|---|---|---|
| tt | 1 | 128.5 | 128.5 | +0.0 | no, no |
| tt | 2 | 98.4 | 99.1 | +0.8 | no, no |
| tt | 3 | 76.3 | 76.3 | +0.0 | no, no |
| tt | 4 | 104.2 | 113.1 | +8.8 | no, no |
| tt | 5 | 49.5 | 46.7 | -2.8 | no, no |
| tt | 6 | 90.6 | 94.2 | +3.6 | no, no |
| tt | 7 | 88.7 | 88.1 | -0.6 | no, no |
| tt | 8 | 126.5 | 124.3 | -2.2 | no, no |
| tt | 9 | 89.5 | 89.5 | +0.0 | no, no |
| tt | 10 | 116.2 | 115.5 | -0.7 | no, no |
| tt | 11 | 50.6 | 54.6 | +4.0 | no, no |
| tt | 12 | 86.1 | 86.2 | +0.1 | no, no |
| tt | 13 | 61.4 | 61.4 | +0.0 | no, no |
| tt | 14 | 150.8 | 150.8 | +0.0 | no, no |
| tt | 15 | 134.9 | 134.9 | +0.0 | no, no |
| tt | 16 | 121.5 | 110.8 | -10.7 | no, no |
| ss_hot | 1 | 159.9 | 159.9 | +0.0 | no, no |
| ss_hot | 2 | 137.6 | 137.6 | +0.0 | no, no |
| ss_hot | 3 | 122.5 | 122.5 | +0.0 | no, no |
| ss_hot | 4 | 140.2 | 140.2 | +0.0 | no, no |
| ss_hot | 5 | 56.8 | 56.8 | +0.0 | no, no |
| ss_hot | 6 | 96.4 | 96.4 | +0.0 | no, no |
| ss_hot | 7 | 83.7 | 83.7 | +0.0 | no, no |
| ss_hot | 8 | 124.8 | 124.8 | +0.0 | no, no |
| ss_hot | 9 | 138.9 | 138.9 | +0.0 | no, no |
| ss_hot | 10 | 132.3 | 132.3 | +0.0 | no, no |
| ss_hot | 11 | 68.3 | 68.3 | +0.0 | no, no |
| ss_hot | 12 | 99.5 | 99.5 | +0.0 | no, no |
| ss_hot | 13 | 91.0 | 91.0 | +0.0 | no, no |
| ss_hot | 14 | 169.7 | 169.7 | +0.0 | no, no |
| ss_hot | 15 | 169.1 | 169.1 | +0.0 | no, no |
| ss_hot | 16 | 148.4 | 148.4 | +0.0 | no, no |
| ff_cold | 1 | 84.7 | 84.6 | -0.01 | no, no |
| ff_cold | 2 | 96.9 | 102.6 | +5.7 | no, no |
| ff_cold | 3 | 70.6 | 61.8 | -8.8 | no, no |
| ff_cold | 4 | 103.6 | 108.4 | +4.8 | no, no |
| ff_cold | 5 | 65.3 | 54.6 | -10.7 | yes, no |
| ff_cold | 6 | 90.6 | 91.9 | +1.2 | no, no |
| ff_cold | 7 | 92.7 | 82.9 | -9.9 | no, no |
| ff_cold | 8 | 132.1 | 135.2 | +3.1 | no, no |
| ff_cold | 9 | 71.6 | 70.1 | -1.6 | no, no |
| ff_cold | 10 | 120.7 | 126.3 | +5.6 | no, no |
| ff_cold | 11 | 53.6 | 57.3 | +3.7 | no, no |
| ff_cold | 12 | 96.7 | 105.9 | +9.3 | no, no |
| ff_cold | 13 | 61.8 | 70.3 | +8.6 | no, no |
| ff_cold | 14 | 134.3 | 136.9 | +2.7 | no, no |
| ff_cold | 15 | 100.5 | 114.7 | +14.2 | no, no |
| ff_cold | 16 | 85.6 | 93.7 | +8.1 | no, no |

Every ss_hot sample reads the same to the last digit, since its start control did not move. At tt and ff_cold 19 of the 48 samples moved by 2 ps or more (-10.7 to +14.2 ps), the worst at ff_cold rose from 134.3 to 136.9 ps, the worsts at tt and ss_hot stayed, and ff_cold sample 5 no longer needed its retry. These moves are of the size of the spread above, since a moved start changes the sample's path into lock.

The preset is therefore not kept on its own either: it would move the row's figures at tt and ff_cold by more than a change to the samples' start is allowed to, and it saves only the retry of ff_cold sample 5. The estimate's disturbance stays on the pending list with these figures.

## What a shorter sample still needs

A start that leaves the path into lock as it is does not exist, so any shorter sample moves the figures by the spread above. Either the bound for such a change is set from that spread, or the line's bias is made to settle within a period or two of a step (doc/notes/dll-line-start-settling.md, section on what a shorter sample needs), so that a held start's checks can be made early.
