# CPU time of the loop and step benches, and the loop's transistor start

The loop bench (channel 2) and the step bench (channel 0) spend their time in a few long ngspice runs. This note lists the levers that were measured on them, keeps the one that holds every figure, and records the mend of the loop's transistor start. Every figure here is from the schematic (behavioural ring in the settling form, transistor ring in the loop's alignment, first and transistor runs), run by `signoff sim signoff/koulock.toml BENCH --corner NAME` on this machine with other benches beside it.

## Where the time goes

Before any change (tree a87cd96, tt):

| Bench | Run | Simulated | CPU-s |
|---|---|---|---|
| loop | oscillator fit | | 62.6 |
| loop | line run | 0.9 us | 77.2 |
| loop | settling run, logic co-simulated | 1.0 us | 370.7 |
| loop | two alignment runs | 2 x 136 ns | 157.2 |
| loop | transistor run | 325 ns | 176.8 |
| loop | pumps_off run | 325 ns | 178.7 |
| loop | whole bench | | 1024.4 |
| step | oscillator fit | | 45.8 |
| step | line run | 0.9 us | 74.5 |
| step | names and alignment runs | 60 ps, 136 ns | 54.3 |
| step | first run | 4.5 ns | 16.1 |
| step | step run | 1.253 us | 522.8 |
| step | block runs | | 93.6 |
| step | whole bench | | 807.1 |

The settling run and the step run are the longest. The loop's two chains (settling run, and alignment with the transistor runs) run side by side and take about the same time.

## Operating point from an earlier run

Every run with `.ic` starts with an operating point. In the whole top on transistors it took about 500 Newton iterations with dynamic gmin stepping and some 20 CPU-s, as much as 45 ns of the transient after it. In `rusage all` of the transistor deck stopped at 4.5 ns, an iteration of the operating point cost 35 ms and one of the transient 2.3 ms. A run that follows another run of the same circuit now takes the earlier run's operating point as `.nodeset` for every node that its own `.ic` does not hold (benches/settling.py, `operating_point` and `nodesets`). Each earlier run writes its operating point to op.txt. The operating point then takes 7 to 65 iterations.

| Run | Guess from | Operating point, CPU-s, without | with |
|---|---|---|---|
| loop alignment, second run | first alignment run | 4.9 | 0.3 |
| loop first run | second alignment run | 20.0 | 3.1 |
| loop transistor run | first run | 19.6 | 0.6 |
| loop pumps_off run (same as transistor) | first run | 19.6 | 0.6 |
| step alignment run | names run | 1.9 | 0.7 |
| step first run, whole run | alignment run | 16.1 | 4.5 |
| step run | first run | 17.8 | 0.7 |

Each row is the run's own deck from the after runs below, stopped at 10 ns with `rusage all` added, run without and with the `.nodeset` lines one after the other or side by side. The operating point is the total analysis time less the transient's. The step's first run is the whole run's CPU time from the bench figures before and after. This saves about 42 CPU-s on the loop bench at tt, on which the new first run spends about 10, and about 30 on the step bench.

The guess moves the operating point only within Newton's tolerance. In the loop's transistor deck the record then differs by at most 0.6 mV (up_narrow) and both first edges agree to 0.01 fs. The loop's alignment figures came out the same to every digit printed. The step run, at steps of up to 100 ps, carries a numerical scatter of a few ps on each edge, so there the trace moved by up to 2 ps a cycle and the figures moved as in the step table below: 0.07 and 0.15 points on the step errors, 0.11 ps on the static figures and 0.063 ps a cycle on the baseline drift. The drift is 36 % of its value before, which lies under 0.2 ps a cycle, and 0.063 ps a cycle over the eight baseline cycles is 0.5 ps, within a phase's 1 ps. It is kept and stated here.

## The transistor run's start

The transistor run took its reference side from the line run at the instant that the line run's record put 3.2 ns before a retimed edge. That record is kept at steps of up to 100 ps, so the first retimed edge came 176.5 ps after divider8's first edge at tt, not 200 ps. The narrow PFD also started from its operating point with up and dn both high.

The loop bench now runs 4.5 ns first from the start (`first_edges`), reads the first retimed and divider8 edges, and takes the ring and dividers that much earlier or later in the alignment run's record, which is kept at the run's 20 ps step (loop.placed_lead). The reference side stays as it was, so its edge does not move. The narrow PFD starts idle (loop.pfd_idle, which the step bench now uses too), and the bench fails if up or dn starts high or if retimed or divided starts high.

| Figure at tt | Limit | before | after |
|---|---|---|---|
| divider8 moved by the first run, ps | | | -21.3 |
| first phase error, ps | | -176.5 | -200.3 |
| first correction less walk, ps | | 73.3 | 83.0 |
| walk, ps a cycle | | 1.13 | 1.35 |
| first charge, asked, fC | | 26.48, 25.12 | 28.59, 28.30 |
| charge ratio | 0.75 to 1.25 | 1.054 | 1.010 |
| pumps_off corrected | 0 | 0 | 0 |
| power, mW | at most 12 | 10.501 | 10.500 |
| output frequency error over ten cycles, ppm | | -614 | -688 |

The ten cycles still hold 32 ring cycles and 2 monitor cycles each, and the pumps_off run now reads -200.3 ps in its first cycle as well.

## Levers measured and not kept

| Lever | Saving | What moved | Kept |
|---|---|---|---|
| loop's second alignment run stopped at 82 ns, after its divider8 edge at 78.8 ns | about 40 % of that run | start frequency error -120.8 to -285.6 ppm | no |
| loop's first alignment run stopped at 100 ns | about 25 % of that run | the ring's reading 8256.0 to 8325.2 ppm, so the start vctl and every transistor figure | no |
| settling run one reference period shorter (0.968 us) | about 3 % of that run | drift 0.736 to 0.666 ps a cycle, frequency error -14.65 to -13.56 ppm, static phase 10.456 to 10.867 ps | no |
| step's first run dropped, the retimed edge read in an alignment run that starts from the line run's state | 16 CPU-s less the guess's | the retimed edge read 3.4 ps early (2.9678 against 2.9712 ns) | no |
| step's alignment run stopped after its divider8 edge (94.2 ns at tt) | about 10 CPU-s | none at tt, but divider8's first edge from the operating point can lie anywhere in a period and a short cycle adds 20 ns, so another corner could need the full 136 ns and a second run | no |
| `.save` of the recorded vectors alone in the transistor run | none: 49.1 and 49.0 CPU-s for 60 ns side by side | none, the record is the same byte for byte | no |

The alignment runs are as long as their figures need: the top's ring is still speeding up after 60 ns, so its frequency over 60 to 82 ns reads 165 ppm under the reading over 60 to 136 ns. The loop's frequency and rest figures come from the settling run's last 250 ns and last eight cycles, where the loop is still drifting by 0.7 ps a cycle, so one period less already moves them by 7 to 10 %. The settling run's record gave those shorter-run figures directly, because a run cut short is the same run up to its end. The transistor and pumps_off runs keep their ten cycles and their 20 ps step, which the rows and the ring fit fix (doc/notes/loop-transistor-run-could-not-fail.md). The step run keeps its length and step, because every one of its 40 cycles enters the step figures. Neither was run shorter or coarser here.

## Results

The after runs are tree 9db9cec. The machine's load changed between runs: the loop's settling run, whose deck did not change and whose figures came out the same to every digit, took 370.7 CPU-s before and 506.4 after, and the fit and line runs 36 % and 41 % more. So the bench totals below carry that load, and the saving is the one read from the operating point table above.

Loop bench, tt:

| Figure | before | after |
|---|---|---|
| settled, static phase error, ps | 1, 10.456 | 1, 10.456 |
| settling drift, ps a cycle | 0.736 | 0.736 |
| wide duty, % | 7.762 | 7.762 |
| handover, us | 0.3472 | 0.3472 |
| frequency error, ppm | -14.65 | -14.65 |
| start vctl, V, start frequency error, ppm | 0.84731, -120.85 | 0.84731, -120.85 |
| locked, count right, correction right | 1, 1, 1 | 1, 1, 1 |
| the transistor figures | as in the table above | |
| fit, line, settling CPU-s | 62.6, 77.2, 370.7 | 85.0, 108.7, 506.4 |
| alignment, first run CPU-s | 157.2, none | 237.5, 12.2 |
| transistor, pumps_off CPU-s | 176.8, 178.7 | 203.4, 204.4 |
| bench CPU-s | 1024.4 | 1359.2 |

Every other figure of the loop bench (band, code, Kvco, control lag, icp and the logic's figures) is the same to every digit printed.

Step bench, tt:

| Figure | Limit | before | after |
|---|---|---|---|
| phase step error, % | at most 20 | 10.240 | 10.309 |
| frequency step error, % | at most 20 | 5.742 | 5.595 |
| model less run, static, ps | -100 to 100 | -7.405 | -7.514 |
| static phase error of the run, ps | magnitude at most 200 | 0.133 | 0.242 |
| drift of the run over the baseline, ps a cycle | | 0.175 | 0.239 |
| wide rose | 0 | 0 | 0 |
| divider8 moved by the first run, ps | | -26.952 | -26.924 |
| fit, line CPU-s | | 45.8, 74.5 | 48.4, 77.6 |
| alignment, first run, step run CPU-s | | 54.3, 16.1, 522.8 | 51.6, 4.5, 502.6 |
| block runs CPU-s | | 93.6 | 95.7 |
| bench CPU-s | | 807.1 | 780.3 |

The model's figures, the block fits and the rest phase error are the same to every digit printed.

Loop bench, ff_cold, after alone (tree 9db9cec, no run of the tree before at this corner):

| Figure | Limit | after |
|---|---|---|
| locked, count right, correction right | 1 | 1, 1, 1 |
| static phase error, ps | at most 200 | 13.40 |
| wide duty, % | at most 15 | 6.01 |
| power, mW | at most 12 | 11.504 |
| divider8 moved by the first run, ps | | -15.1 |
| first phase error, ps | | -198.6 |
| first correction less walk, ps | | 82.7 |
| walk, ps a cycle | | -5.35 |
| charge ratio | 0.75 to 1.25 | 0.940 |
| pumps_off corrected | 0 | 0 |
| fit, line, settling CPU-s | | 102.4, 184.5, 613.9 |
| alignment, first run CPU-s | | 242.5, 68.2 |
| transistor, pumps_off CPU-s | | 282.8, 291.2 |
| bench CPU-s | | 1788.3 |

At ff_cold the first run's operating point did not converge from the second alignment run's guess and fell back to gmin stepping, so the first run took 68.2 CPU-s. The transistor and pumps_off runs converged from the first run's guess without it. The first phase error lies 1.4 ps short of 200 ps after the move. The first run read divider8 at 2.9998 ns and the retimed edge at 3.1847 ns, and what makes up the other 1.4 ps was not run down.

## The shared state reader

The step bench's divider_state read the alignment run's state files and checked for missing nodes as the loop's alignment did. Both now call loop.state_at, which also reads the ring and dividers at the first run's moved instant. The step bench's alignment figures (divider8 edge 94.243 ns, 99 nodes kept at 91.243 ns, phase 291.9 degrees) are unchanged.
