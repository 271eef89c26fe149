# Bench failures met with the ring with narrow bands

The redesigned ring (doc/notes/ring-narrow-bands.md) runs slower at the low bands and has a control path with a negative immediate share. Four benches failed on it before they were mended.

| Bench and run | Failure | Cause | Fix |
|---|---|---|---|
| osc at ss_hot, `signoff sim signoff/koulock.toml osc --corner ss_hot` on 1bc533f, schematic | "bands [0] fail at the low window end as well", every osc row without a value | band 0 runs near 430 MHz at vctl 0 V, so the prescaler's output at P = 4 had only two rising edges in the sweep's record of 8 to 32 ns, and its frequency could not be read. The ring and the prescaler worked | the sweep records 8 to 44 ns. Every osc row met at ss_hot |
| model in the clean-clone rehearsal of 3af86d5, ss_hot | "immediate share -1.08 is out of reason, the fit is ill-conditioned" at channel 0 (band 2, 500 MHz, P = 2) | vctl comes through the filter's 12 ns RC, while the ring's lag is 1 to 2 ns, so the step record fixes only the product tau (1 - share), and the share and tau run apart | when the share leaves -1 to 3, the fit goes again with the share held at zero, a single lag that carries the same product (tests/test_osc.py: a doublet of 1.5 ns and -1.5 reads a lag of 3.75 ns within 15 %). In the rehearsal of 04bdf17 the model bench passed its fits at ss_hot |
| model in the same rehearsal, ff_cold | "kick phases leave a gap of 0.77 of the cycle" | the kicks are placed in whole cycles of the period from the ring_period run, whose record is 12 ns long, while the ring in the kick run ran a few tenths of a percent off it, so over the schedule's 648 cycles the kicks' phases bunched | the kick run measures its own period and goes again on it when the phases drifted more than a hundredth of a cycle (tests/test_noise.py). In the rehearsal of 04bdf17 it went again at tt and ss_hot too (drifts of 1.0 and 2.0 cycles), about 90 CPU-s more a corner. The schedule now takes its period from a run of the kick deck itself with the kicks' mean current, and the first kick run drifts 0.006 to 0.010 cycles at the three corners (doc/notes/model-bench-one-set-of-runs.md) |
| model at tt, `signoff sim signoff/koulock.toml model --corner tt` on b79b502 | ring_cell: "incomplete or empty netlist" | the noise decks still instantiated delay_cell with a vctl port and replica_bias without ibias | the decks take the new ports, and replica_bias's reference comes from a noiseless bench sink |
