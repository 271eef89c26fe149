# The step run's run-in, and its start at rest

The step bench's run started from the fitted lock state 3 % off frequency, was forced wide so that divider8 aligned, handed over and came to rest over 36 reference cycles (1.15 us) before the phase step, 2.149 us in all. In the last CI rehearsals it took 1100 to 1320 CPU-s of a bench of 1357 to 1642 CPU-s, the longest chain of CI, and a slower machine could have taken CI past its 120 minutes. It was not quite at rest either: at tt its eight baseline cycles read -0.03, 1.01, 2.97, 3.96, 4.81, 4.66, 5.05 and 7.15 ps, a drift of 0.91 ps a cycle.

## Start at rest

The run now starts at rest, takes its eight baseline cycles and then the two steps as before, 1.253 us in all.

| State | Start value | From |
|---|---|---|
| vctl, the filter's zero node, the oscillator's control lag | the fitted lock voltage | the oscillator fit, whose table the run's oscillator is |
| indicator capacitor | 0 V, so wide is low: pump_narrow enabled, pump_wide disabled | as in narrow lock |
| ref_buffer, delay line with its control, edge_combiner, ref_retimer | every node at the instant of the line run that puts the first retimed edge the rest phase error before divider8's first edge | the line run |
| divider8, monitor_divider, the oscillator's phase | every node 3 ns before a divider8 edge that ends two cycles of eight prescaler cycles | an alignment run: the settling form with the pumps off at the lock voltage, 136 ns |
| narrow PFD | idle: both masters loaded, both slaves cleared, reset released | the PFD's schematic, with both inputs low at the start |
| everything else | the operating point with the nodes above held | |

The rest phase error is the one at which the narrow pump's net charge a cycle is zero, from the pump charge runs: the net current at zero phase error times the period, over the up half as the loop sees it (over dn for a negative current). It reads 10.8, 3.5 and 22.2 ps at tt, ss_hot and ff_cold.

## Two faults of the start

Short runs of the start at tt (the bench's functions on its tt fits, 130 and 275 ns, schematic) showed two nodes off their rest.

The retimed edge came 26.7 ps earlier than the line run's record put it. The line run keeps its record at steps of up to 100 ps, so it read 699 and 710 ps from ref_in to ref_retimed on two consecutive cycles, where the run from its state gives 684 ps. The first cycles read 39.0, 29.7, 16.8 and 10.1 ps against the 10.8 asked. The bench now runs the start for 4.5 ns first, reads the first retimed and divider8 edges, and moves the oscillator's phase so that divider8's edges move by the difference: by -26.7, -27.4 and -16.8 ps at tt, ss_hot and ff_cold. divider8 keeps its state, because its last transition lies about 1 ns before the start and its next clock edge 0.8 ns after it.

From its operating point the narrow PFD started with up and dn both at 1.8 V and released them 1.83 ns later, so both pump halves ran for 1.8 ns and their mismatch lifted vctl by 0.4 mV. With the edges placed and the PFD from its operating point, the eight baseline cycles read 10.0, 17.5, 14.0, 11.1, 10.7, 10.7, 9.4 and 8.5 ps, a drift of -0.72 ps a cycle. The PFD now starts idle, and the bench fails if up or dn starts high. The same cycles then read 10.3, 7.4, 8.7, 9.0, 8.5, 7.5, 7.9 and 7.3 ps, a drift of -0.27 ps a cycle, and the bench at tt repeated them.

## At each corner

`signoff sim signoff/koulock.toml step --corner NAME` (schematic, behavioural ring and prescaler, against the model), before the change at tt and after it at each corner, on this machine with other benches beside it:

| Figure | Limit | tt before | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| band, pump code | | 0, 24 | 0, 24 | 0, 23 | 0, 25 |
| phase step error, % | at most 20 | 4.36 | 7.58 | 7.91 | 5.53 |
| frequency step error, % | at most 20 | 1.57 | 5.82 | 5.56 | 5.75 |
| static phase error of the run, ps | magnitude at most 200 | 3.70 | 8.33 | 3.91 | 19.41 |
| model less run, static, ps | -100 to 100 | -0.47 | -5.11 | 19.11 | -11.12 |
| wide rose during either step | 0 | 0 | 0 | 0 | 0 |
| drift of the run over the baseline, ps a cycle | magnitude at most 3 | 0.91 | -0.27 | 0.27 | -0.34 |
| rest phase error asked at the start, ps | | | 10.8 | 3.5 | 22.2 |
| divider8 moved by the first run, ps | | | -26.7 | -27.4 | -16.8 |
| step run, simulated, us | | 2.149 | 1.253 | 1.253 | 1.253 |
| step run, CPU-s | | 956 | 654 | 615 | 813 |
| names and alignment runs, CPU-s | | | 67 | 75 | 96 |
| first run, CPU-s | | | 29 | 35 | 71 |
| oscillator fit, line run, block runs, CPU-s | | 48, 70, 102 | 55, 86, 103 | 65, 86, 106 | 69, 147, 108 |
| step bench, CPU-s | | 1176 | 993 | 980 | 1304 |

The "tt before" column is the same command on the parent commit e2901b9, the others are commit a0094ad. At tt the run's length fell by 42 %, the step run's CPU time by 32 % and the bench's by 16 %. The start adds a names run (6 CPU-s at tt, run again alone), an alignment run of 136 ns and a first run of 4.5 ns, 96 CPU-s at tt in all. The fit, line and block runs, some 240 CPU-s, do not shrink, and the run from rest costs 522 CPU-s a microsecond at tt where the old run, half of it in acquisition and settling, averaged 445. The machine ran other benches beside these, so a run's CPU time moved by up to 20 % between runs of the same deck: the line run took 70 and 86 CPU-s at tt in the two benches. ff_cold's figures are the highest, and the clean-clone rehearsals had it the most costly corner too.

The step rows read higher than before at tt, although the loop's response is the same. After the phase step the two tt runs' phase errors agree within -0.9 to 3.4 ps, 0.9 ps on average, but their baseline means differ by 4.6 ps. The old run's baseline was still climbing towards its rest, and its mean lay some 4.8 ps below the level that the new run rests at, which the deviations carry through both windows. The same start at tt with a periodic reference and no steps, run for 1.3 us (41 cycles, 702 CPU-s, the bench's functions on its tt fits), read 10.3 ps in its first cycle and 6.3 to 10.1 ps in the other 40, a mean of 8.5 ps and a drift of -0.013 ps a cycle over all 41: the start is at rest within the cycle-to-cycle scatter of about 2 ps, and the rest phase error from the charge runs lies 2.3 ps above the run's. After the phase step the new run's deviation lies 0.9 to 9.0 ps under the model's at tt (5.2 on average), up to 16.0 at ss_hot and 9.0 at ff_cold, where the old run at tt lay between 7.5 under and 2.6 over (1.4 under on average).
