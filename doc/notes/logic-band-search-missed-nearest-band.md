# Logic: the band search missed the band nearest the window centre

The first cut searched the bands at the middle tap and compared only the two bands either side of the target there. The window centre lies at 39/256 of the tap span above the low tap, so a band below those two can lie nearer the centre. On the first cut's hand-written logic_tt (a straight-line ring with a band ratio of 1.12), cold_start and wide_held_high stored band 4 on channel 1 where band 3 lies nearer, and band_step_sweep_106 and _109 stored band 6 on channel 2 where band 5 lies nearer (logic bench, model).

## Cause

A band whose predicted lock lies below the middle tap can still lie well above the centre, and the band under it was never counted.

## Fix

After the binary search the calibration walks down from the slowest band that reaches the target at the middle tap, counting each band at the low and high taps, until a band's predicted lock lies at or below the centre or band 0 is counted (koulock_calibration.sv). Predicted positions rise with the band, so the nearest band is one of the last two, and the choice rule is unchanged: nearest to the centre, inside the window, the lower band on a tie. A walk of three bands costs two more 512-cycle counts than the first cut: on the hand-written set the cold start's first acquisition moved from 270.88 us to 357.89 us after reset, and all four cases stored the nearest band. On the set fitted at tt it starts 284.90 us after reset, with bands 0, 0 and 2 stored for channels 0, 1 and 2 as the bench predicts.
