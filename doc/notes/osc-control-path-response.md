# The ring's control path is a fast doublet

vctl drives the delay cells' tuned loads directly and the replica bias's amplifier, which sets the tail bias vbn on a 100 um2 capacitor. The loads move the frequency at once and vbn follows later, so the ring's response to vctl is an immediate part and a lag. The review of the plan inferred a pole of tens of nanoseconds from the 40 ns that the replica bias takes to settle after the ring's start-up kick.

## Measurement

The osc bench takes the band for 1 GHz from the shared calibration and runs the ring with its top loads at the predicted lock voltage. vctl comes through the loop filter's R (res_high_po, 5 kOhm) and C2 (two cap_mim_m3_1, 2.4 pF to vdd), and its source steps by 20 mV at 60 ns. The run lasts 260 ns at a 20 ps step.

The frequency is the mean over each window of four ring_clk periods, one prescaler cycle. Single ring_clk periods alternate by about 12 ps in a four-cycle pattern, because the prescaler's state changes the converter's load. The ring's own periods and clk_out show no such pattern.

The fit compares these windowed frequencies from 40 ns on with f = f0 + a u + b lag(u, tau), where u is the measured vctl less its value before the step. So the filter's own 12 ns RC is not read as a pole of the ring. The immediate share is a / (a + b).

## Results

Osc bench on the schematic, `python3 -m benches osc --corner NAME`:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| channel 2 band, pump code | 2, 49 | 6, 85 | 0, 25 |
| predicted lock voltage, V | 0.813 | 0.867 | 0.803 |
| secant |Kvco|/f between the low and high taps, 1/V | 0.900 | 0.515 | 1.784 |
| time constant, ns | 4.23 | 13.19 | 5.45 |
| immediate share | 1.168 | 1.058 | 1.037 |
| settled |Kvco|/f from the step, 1/V | 0.924 | 0.518 | 1.752 |
| CPU time of the step run, s | 28 | 22 | 35 |

The immediate part overshoots and the lag takes the excess back. In Laplace terms the ring follows (1 + s share tau) / (1 + s tau). Its zero lies just below its pole, so the path adds phase lead rather than lag. At 19 MHz that is 3.7, 1.4 and 1.0 degrees of lead and 3.6, 4.1 and 1.1 % more gain at tt, ss_hot and ff_cold (arithmetic from the fitted figures, not a loop run).

At tt the same run with a 10 mV step up gave 3.92 ns and 1.173, and with a 20 mV step down 3.81 ns and 1.142, so the figures are small-signal.

The 40 ns of settling after the start-up kick is not a slower pole. In a 300 ns run at tt (band 2, 0.813 V, step at 100 ns) the frequency read 2.15 MHz above its settled value at 10 ns, 0.17 MHz at 30 ns and 0.04 MHz at 50 ns. That is a decay of about 8 ns at first and 13 ns in its tail, taken down to a few hundredths of a percent.

## What follows

The d_osc of the settling run and the loop model carry the doublet as measured, through `control_response` in the osc bench. A later ring whose bands are set mostly by the band slices will move the split between loads and tail, so the figures are to be taken again then.

## The ring with narrow bands

The redesigned ring (doc/notes/ring-narrow-bands.md) takes vctl into the slice bias vbpb, and its tails follow through the replica. Its first cut, with slices at L 1 um and a 200 fF capacitor on vbpb, read 5.8 ns and an immediate share of -0.19 at tt: vbpb carried about 2.7 pF of slice gates. With slices at L 0.5 um, no capacitor on vbpb and twice the bias current, the osc bench reads:

| Figure (osc bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| channel 2 band, pump code | 5, 70 | 7, 89 | 3, 54 |
| time constant, ns | 1.35 | 1.95 | 0.76 |
| immediate share | -0.40 | -0.40 | -0.49 |
| settled |Kvco|/f from the step, 1/V | 0.674 | 0.522 | 0.812 |

The share is negative now: the slices move at once and the frequency steps slightly the other way until the tail follows. In Laplace terms the zero of (1 + s share tau) / (1 + s tau) lies in the right half plane, near 300 MHz at tt. At 19 MHz the path adds about 13, 18 and 8 degrees of lag at tt, ss_hot and ff_cold (arithmetic from the fitted figures, not a loop run), where the first ring added a few degrees of lead. The model bench's wide loop and the settling run carry it as measured.

These fits stepped vctl through the filter's R and C2. The benches now take one fit with a sharp step and a second-order lag (doc/notes/osc-control-path-one-fit.md).
