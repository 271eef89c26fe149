# The step error lies in the first cycles after the phase step

The step bench's phase step error rose from 5.5 to 7.9 % on the first ring to 10.5 to 12.0 % on the ring with narrow bands (README, rehearsal of 9394463). The control path's fit was suspected, since its figures moved between benches (doc/notes/osc-control-path-one-fit.md). It is not the cause.

## What the runs show

The step bench's run and its model both carry the fitted control path: the run's behavioural oscillator through its R, L and C lag, the model's ring through RING_CONTROL_*. A change of fit moves both. With the one fit (tau 1.14 ns, damping 0.615, immediate share -0.176 at channel 0), `signoff sim signoff/koulock.toml step --corner tt` on e6f53e6 read a phase step error of 10.65 % and a frequency step error of 5.62 % (schematic run against the model, 862 CPU-s), against 10.9 and 5.3 % in the rehearsal of 9394463 with the single lag.

The model was then run again against that run's record, with only its control path changed (Icarus, 4 to 12 CPU-s a run):

| Model's control path | phase step error, % | frequency step error, % |
|---|---|---|
| the bench's fit: 1.14 ns, damping 0.615, share -0.176 | 10.65 | 5.62 |
| single pole of the same tau and share | 10.64 | 5.62 |
| the single-lag fit before this change: 1.25 ns, share -0.457 (model bench at tt on 842da0a) | 10.42 | 5.64 |
| lag twice as long | 10.10 | 5.70 |
| no lag, the whole step at once | 11.26 | 5.57 |

So the control path moves the error by about a point at most. A lag of one or two nanoseconds is over long before the next reference edge, 32 ns on.

The model less the run, after the phase step, reads 21.8, 25.6, 12.5, 5.5, 2.8 ps and then 2 to 5 ps a cycle. The first three cycles, with phase errors of 500 to 120 ps, hold 87 % of the phase window's squared error. There the model corrects about 10 % more per cycle than the run: 237 ps against 216 ps in the first cycle. The step bench at ss_hot and ff_cold on 8096e96 (837 and 993 CPU-s) read 10.13 and 11.20 % for the phase step and 3.44 and 5.35 % for the frequency step, with the same pattern: 225 against 204 ps and 238 against 216 ps in the first cycle. The same model with the narrow pump's halves scaled by 0.95 read 7.8 % and 11.3 %, and by 0.9 read 11.3 % and 17.9 %: no single pump current fits both steps.

## Cause

The model's narrow pump delivers its halves as the loop sees them, from the net charge of a reference cycle with the feedback 200 ps late and early. The transistor pump delivers less charge per picosecond of phase error at the phase step's 500 ps than at 200 ps. At channel 0 the ring with narrow bands needs code 62 (136 uA as the loop sees it) where the first ring needed code 24 (53 uA), so the pump runs at more than twice the current, where its large pulses depart further from the short ones.

## Fix

Not made here. The model's pump would take a second pair of charge runs at the phase step's size (500 ps late and early) and carry its charge against the pulse's length, or the step would move to a size the pump takes linearly. Either is model and bench work, and it stays open beside the row (report of this work).
