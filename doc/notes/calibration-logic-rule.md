# Calibration: the benches' band choice and pump code against the logic's rule

## Failure

benches/calibration.py gives the band and pump code of every transistor bench (osc, pump, loop, step, model, noise) and of the parameter sets. It stood for the logic's calibration with a rule of its own. It kept the nearer of the two bands either side of the target at the middle tap, took its window and centre in volts from the corner's vdd, and set the pump code from the secant gain with Icp R as 2 uA times 5 kOhm a code. logic/koulock_calibration.sv walks down from the slowest band that reaches the target at the middle tap, works in tap spans, and needs no vdd, since Icp R and the taps both scale with vdd. Python's round() also takes a half to the even code, where the logic rounds it up.

## Cause

The benches' rule was written before the logic's walk and before the code was put in tap spans. At 1.8 V the two rules give the same code, and away from 1.8 V the benches' code moves with 1.8 V / vdd: about 5 % low at ss_hot (1.71 V) and 5 % high at ff_cold (1.89 V). On the three sets the bands agree, because the nearest band was one of the two around the middle tap each time.

## Fix

choose_band now follows the logic's rule on the ring's frequencies: the binary search at the middle tap (the slowest band at or above the target, band 7 if none), the walk down from that band until a band's position lies at or below the centre (39/256 of the tap span above the low tap) or band 0 is measured, the nearest band to the centre with a tie to the lower band, the calibration window from -272/256 to 350/256 of the span, and the code round(6.336 (f_low + f_high) / (f_low - f_high)) with a half rounded up, clamped to 20..127. The arithmetic is exact on the measured frequencies. The osc bench's vctl headroom window (0.45 V to vdd - 0.65 V) stays as it was, apart from the calibration window. `make parameters` wrote the four sets again (301 to 353 CPU-s a corner, three corners side by side). Their ring tables came out the same to the digits printed. The pump values at channel 2's code moved at ss_hot (code 89 to 93) and ff_cold (56 to 53), the narrow pump's offset from -50.4 to -53.9 nA at ss_hot and from -62.4 to -63.7 nA at ff_cold, and the control path's fit and Rs moved in their tenth digit at every corner.

## Codes before and after

Band and pump code of channels 0, 1 and 2 from choose_band on each corner's set (the ring table at the three taps is the same ring_frequency deck that the transistor benches calibrate on), and the codes that the logic stores on the same set (logic bench, cold_start case, around the real-number model).

| Corner | Benches before (a87cd96) | Benches after | Logic stores before (a87cd96's set) | Logic stores after (370b17f's set) |
|---|---|---|---|---|
| tt | 1/62, 3/67, 5/71 | 1/62, 3/67, 5/71 | not run | 1/62, 3/67, 5/71 |
| ss_hot | 2/79, 4/84, 7/89 | 2/83, 4/88, 7/93 | 2/83, 4/89, 7/94 | 2/83, 4/89, 7/94 |
| ff_cold | 0/49, 2/53, 3/56 | 0/47, 2/51, 3/53 | not run | 0/47, 2/51, 3/53 |

On ss_hot the rule on the table's frequencies alone gives one code less than the logic stores for channels 1 and 2 (88.17 and 93.31 before rounding). The logic divides the monitor's counts, f / 16 over its 512-cycle gate of 16.4 us, whose difference between the taps is near 100 and 130 counts there, so a count moves the code by about 0.8. choose_band therefore makes every decision on the counts that the monitor gives over the logic's gates (64 reference cycles in the search, 512 at the low and high taps), each taken as the nearest whole count. On the three committed sets these counts give the codes that the logic stores, channel by channel. Counts rounded down read 2/84, 4/88, 7/93 at ss_hot. The lock voltage that a Choice reports still comes from the frequencies. The sets were written again by `make parameters` with the counted choice, which moves channel 2's code at ss_hot from 93 to 94:

| Corner | Benches, counted choice | Logic stores |
|---|---|---|
| tt | 1/62, 3/67, 5/71 | 1/62, 3/67, 5/71 |
| ss_hot | 2/83, 4/89, 7/94 | 2/83, 4/89, 7/94 |
| ff_cold | 0/47, 2/51, 3/53 | 0/47, 2/51, 3/53 |

## The prescaler select

The logic calibrates every channel with the prescaler at P = 4 (koulock_sequencer.sv, PSEL_FOUR). The model bench's fits and the settling fit of the loop and step benches calibrated each channel with its own select, P = 2 for channel 0 and P = 3 for channel 1, which loads the ring slightly differently. At ss_hot that gave channel 0 code 85 and channel 1 code 87 in the rehearsal of f3a93c3 (model and step benches), where the logic stores 83 and 89. Channel 2 runs at P = 4 and agreed.

calibration.calibrate now runs every channel at the logic's select (calibration.LOGIC_PSEL). What the channel itself runs stays at its own select: the settling fit measures the kept band at both taps again at the channel's select (calibration.channel_taps, two ring runs for channels 0 and 1) and places its table around the lock that they predict, and the model's pair of lock runs starts from the lock predicted at P = 4 and moves until it straddles the target, as before.

Runs: `signoff sim signoff/koulock.toml step model --corner ss_hot` and `signoff sim signoff/koulock.toml loop model --corner tt` on the schematic of the tree with the change, against the rehearsal of f3a93c3.

| Figure | Corner | f3a93c3 | After |
|---|---|---|---|
| channel 0 band, code (step and model benches) | ss_hot | 2, 85 | 2, 83 |
| channel 1 band, code (model bench) | ss_hot | 4, 87 | 4, 89 |
| phase step error, frequency step error, % (step) | ss_hot | 11.85, 3.46 | 12.05, 3.33 |
| static phase error of the run at channel 0, ps (step) | ss_hot | 5.03 | 5.17 |
| baseline drift, ps a cycle (step) | ss_hot | 0.415 | 0.232 |
| narrow fc, MHz, and margin, deg, channel 0 (model) | ss_hot | 2.556, 49.68 | 2.505, 50.04 |
| narrow fc, MHz, and margin, deg, channel 1 (model) | ss_hot | 2.125, 52.91 | 2.170, 52.58 |
| control lag, ns, and immediate share, channel 0 (model) | ss_hot | 2.43, 0.00 | 1.43, -0.75 |
| narrow fc on channels 0 and 1, MHz (model) | tt | 2.4830, 2.3961 | 2.4831, 2.3948 |

At tt and ff_cold the codes at P = 4 are those at the channel's select, and the step bench at tt read every figure as before. The model's channels 0 and 1 at tt moved in the fourth digit, since their lock runs start 0.02 mV away. Channel 0's control lag at ss_hot moved from 2.43 to 1.43 ns for a lock 0.08 mV higher: its fit lies where the immediate share leaves -1 to 3 and the fit goes again as a single lag (benches/blocks.py, fit_control_response), and both fits give the same product of lag and one less the share, 2.43 and 2.51 ns. Every row held at both corners.
