# Static phase error of the narrow loop

static_phase_ps is the mean narrow phase error (divider8's edge less the retimed reference edge at the narrow PFD's inputs) over the last eight reference cycles of the settling run, taken once the loop is at rest. At rest the narrow pump's net charge over a cycle is zero, so the error is the fb offset at which the pump nulls, plus whatever else leaks from vctl.

## Figures

| Figure at channel 2 (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 2, 49 | 6, 85 | 0, 25 |
| static_phase_ps at rest, loop bench settling run | 5.4 | 68.2 | 127.9 |
| mean error at rest, ps | 5.4 | -68.2 | 127.9 |
| drift over the last eight cycles, ps a cycle | 1.80 | 1.35 | 0.62 |
| pump null at the loop's band and code, pump bench, ps | 14.6 | -64.3 | 107.0 |
| divider_flop_copies, dividers bench, ps | | | 1.2 |

The loop figures come from `python3 -m benches loop` at each corner. The pump nulls come from the pump bench's six lock trials at each corner (fb offsets of -40 to 60 ps, the narrow PFD, both pumps and the filter, at the calibrated lock voltage: 0.813 V at tt, 0.867 V at ss_hot and 0.803 V at ff_cold), with the zero of the straight line through their vctl drifts. The earlier CI run's 137.0 ps at ff_cold came from a settling run that was not judged at rest (its error spread over 15.1 ps) and from the pump cells before the enable change.

## The pump null sets it

The loop's error follows the pump's null in sign and size at every corner: 5 against 15 ps at tt, -68 against -64 ps at ss_hot, and 128 against 107 ps at ff_cold. At ff_cold the pump null accounts for most of the 128 ps. The null lies beyond the pump bench's trial offsets, so it is an extrapolation over 47 ps of a line whose drifts fall from 207 to 64 uV a cycle. The 21 ps that remain lie within that line's scatter, and within what the different inputs can give: the pump bench drives the PFD from 300 Ohm sources with 60 ps edges, while in the top the retimer and divider8 drive it with their own edges and loads.

The null itself comes from the narrow pump's switching charge. The first correction in the transistor run shows it directly (doc/notes/loop-first-correction-charge.md): at ff_cold a 193 ps dn-less-up pulse delivers 24.6 fC where Icp at code 25 asks 9.6 fC. Each pulse pair leaves a positive net charge in vctl, and at rest the loop cancels it by letting the feedback lag until up outlasts dn by that charge over Icp. The pump code halves from tt to ff_cold (49 to 25, because |Kvco|/f doubles from 0.90 to 1.78 per volt at the lock point), so the same charge costs twice the time, and the switches of the fast, cold corner add more of it.

## What does not enter

The copies' mismatch (the retimer's flop against divider8's, 1.2 ps at ff_cold in the dividers bench) shifts the output's phase against the reference, but not this figure, which is taken at the PFD's inputs after both flops. The pumps_off transistor run at ff_cold held vctl within 0.1 mV over ten cycles, so leakage from vctl adds nothing measurable.

## After the dummy follower

pump_narrow's dummy node now follows vctl and its dn switch turns off later (doc/notes/pump-narrow-dummy-follower.md). The same loop bench (`signoff sim signoff/koulock.toml loop --corner NAME`, schematic) and pump bench then gave:

| Figure at channel 2 (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| mean error at rest, loop bench settling run, ps | -31.1 | -15.7 | -23.4 |
| drift over the last eight cycles, ps a cycle | 2.40 | 1.78 | 0.91 |
| pump null at the loop's band and code, pump bench, ps | -7.1 | 4.0 | -21.9 |

The error at ff_cold fell from 128 to 23 ps and follows the pump's null there. At tt the loop rests 24 ps from the null and still drifts by 2.4 ps a cycle towards it, so part of the figure is the settling run's leftover creep. Where the rest of the gap at tt comes from has not been traced.
