# Logic bench: the narrow loop absorbs a prescaler slip before wide can rise

## Failure

The logic bench's case prescaler_slip drops one prescaler cycle in narrow lock at channel 0 and expects wide to rise within 128 reference cycles, the logic to set lock_lost and divider8 to realign (review S3). It passed on the first cut's straight-line parameter set, where wide rose 5 cycles after the slip. On the sets fitted to the schematic it fails at tt and ss_hot and passes at ff_cold.

## Cause

A dropped prescaler cycle makes divider8's edge 4 ns late at the narrow PFD. At channel 0 the narrow pump's proportional kick (Icp R, about 0.26 V for the width of the error at tt) moves the ring by roughly half a prescaler cycle each reference cycle, so the loop pulls the 4 ns back within about three reference cycles. The wide PFD sees the same 4 ns shrinking, with a duty above the indicator's return share of 0.42 for only two reference cycles, and the indicator's capacitor does not reach its 1.1 V threshold.

A probe on the lock indicator model in the case at each set (logic bench around the model, run by hand outside the bench):

| Set | Reference cycles with wide PFD duty above 0.42 | Highest duty in a reference cycle | Indicator capacitor at its peak, V | wide |
|---|---|---|---|---|
| logic_tt | 2 | 0.72 | 0.90 | stays low |
| logic_ss_hot | 2 | 0.89 | 1.01 | stays low |
| logic_ff_cold | 3 | | 1.89 | rises 4 cycles after the slip |

The sets carry the plan's indicator values (return share 0.42, dwell 169 ns, thresholds 0.7 and 1.1 V), since no short run measures the indicator for the model.

## Status

Not mended. The loop recovers the slip's phase by itself with locked held, which is what S3 asks of the product, but the case asserts that wide rises and is kept as it is, a listed miss of row logic_bench (signoff/pending). An indicator that fired on two cycles of high duty would sit closer to a false return from the wide duty of narrow lock (row wide_duty_narrow_lock), so no design change was made for the case.
