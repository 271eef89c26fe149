# Logic bench: the model's indicator missed a prescaler slip that the schematic's indicator sees

## Failure

The logic bench's case prescaler_slip drops one prescaler cycle in narrow lock at channel 0 and expects wide to rise within 128 reference cycles, the logic to set lock_lost and divider8 to realign (review S3). It passed on the first cut's straight-line parameter set, where wide rose 5 cycles after the slip. On the sets fitted to the schematic it failed at tt and ss_hot and passed at ff_cold.

## Cause

The dropped cycle makes divider8's edge 4 ns late at the narrow PFD. The narrow loop pulls that back within a few reference cycles, and the wide PFD, whose period is those same 4 ns, sees the correction as a sweep through one whole cycle: dn widening to the full period, then up narrowing to nothing, about 160 ns in all at tt. The model's indicator integrated this to 0.90 V at tt and 1.01 V at ss_hot, short of the 1.1 V upper threshold that the sets took from the plan.

The wide PFD's up and dn from the model's case at tt, replayed as sources into the schematic's lock_indicator with beta_bias at tt (one ngspice run of 1 us, 2.7 CPU-s, made by hand outside the benches), raised wide 8 ns before the model's capacitor peaked. The schematic's Schmitt trigger switches at 0.89 V rising and 0.51 V falling, since it was sized to trip below the level where the charge steering leaves saturation (doc/notes/indicator-balance-moved-with-capacitor-voltage.md). The miss was the model's, from the plan's thresholds of 0.7 and 1.1 V.

## Fix

The parameter sets take the indicator's dwell and trip points from a run of the schematic at each corner (benches/indicator.py, model_values, deck benches/decks/indicator_thresholds.sp): force_wide presets the indicator, 6 % duty hands it over, and 50 % duty returns it to wide, with the capacitor read where wide falls and rises. The duty shares stay the indicator bench's 20 and 42 %, the same at every corner.

| Set (make parameters, schematic) | Dwell at 6 %, ns | Falling trip, V | Rising trip, V |
|---|---|---|---|
| logic_tt | 165.8 | 0.518 | 0.864 |
| logic_ss_hot | 157.4 | 0.539 | 0.823 |
| logic_ff_cold | 154.3 | 0.517 | 0.899 |

## Result

Logic bench on the rewritten sets (`signoff sim signoff/koulock.toml logic`, model): 31 of 31 cases pass, 1461 CPU-s. prescaler_slip on every set:

| Set | wide rises after the slip, reference cycles | wide falls after the slip, us | locked again after the slip, us |
|---|---|---|---|
| logic_tt | 4 | 0.32 | 2.43 |
| logic_ss_hot | 4 | 0.35 | 2.46 |
| logic_ff_cold | 4 | 0.38 | 2.50 |
