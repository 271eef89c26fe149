# Static phase error at channel 0

At channel 0 (500 MHz, band 0, pump code 24 at tt) the narrow loop comes to rest with the divider8 edge some 170 ps ahead of the retimed reference edge. The step bench's run at tt (`python3 -m benches step --corner tt`, schematic, behavioural ring and prescaler) reads -171 ps over the eight cycles before the phase step, still drifting by 1.8 ps a cycle. An earlier run of the same bench, whose phase step came 12 cycles sooner, read -218 ps while drifting by 5 ps a cycle. The specification allows 200 ps of static phase error, and the loop bench, which works at channel 2 only, reads 16.5 ps there.

The cause is pump_narrow's switching charge. In the step bench's charge run (both PFDs with equal inputs driving pump_narrow and pump_wide at code 24, vctl held at the lock voltage of 0.97 V), pump_narrow alone passes a net -204 nA over a reference cycle, -6.5 fC a cycle, while pump_wide passes under 0.1 nA. Between pulses both pumps pass under 1 pA, so the charge comes with the 269 ps reset pulse. The up and dn halves differ by 1.8 % in current (47.86 and 46.99 uA), which accounts for only -0.2 fC of it. The loop cancels the rest with a longer dn pulse, -6.5 fC / 47.4 uA = -138 ps. The remaining 30 ps or so of the run's static error is not accounted for yet.

At a fixed charge a cycle the static error scales with 1 / Icp, so the low codes of the fast bands are the worst case. Code 24 is close to the bottom of the pump code's range (20).

The model carries the charge as an offset current of the narrow pump while it is enabled, and reads -144 ps, 27.6 ps from the run (static_phase_difference_ps).

## At every corner

The step bench in CI now prints the run's static error at channel 0, held to 200 ps by the row static_phase_channel0.

| Figure (step bench in CI, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code, lock voltage | 0, 24, 0.97 V | 0, 23, 0.82 V | 0, 25, 1.19 V |
| net charge current at zero phase error, nA | -204 | | -637 |
| static phase error of the run, ps | -171.6 | -1.0 | -529.1 |
| the model less the run, ps | 27.8 | 8.4 | 191.0 |

At ff_cold channel 0 locks at 1.19 V, 0.05 V under the top of the vctl window, because even band 0 runs fast there. The pump's dummy node sits near mid-supply, about 0.25 V from vctl, and the switching charge triples. The model's fixed offset current, taken at zero phase error, gives -338 ps where the run rests at -529 ps, because the charge grows with the pulse widths.

The narrowed ring bands of the drawn ring move channel 0's lock point towards the window's centre at ff_cold as well.

## After the dummy follower

The charge came from pump_narrow's dummy node, which sat 75 mV below vctl at tt (0.895 V against 0.97 V), and from the source half's current pulse coming out about 35 ps shorter than the sink half's. pump_narrow now holds its dummy node at vctl with a follower and turns its dn switch off later (doc/notes/pump-narrow-dummy-follower.md). A deck outside the project that drives pump_narrow alone from the narrow PFD with equal inputs, vctl held by a source (schematic netlist, third reference cycle), gives:

| Net current at zero phase error, nA | tt (24, 0.97 V) | ss_hot (23, 0.82 V) | ff_cold (25, 1.19 V) |
|---|---|---|---|
| divider dummy node | -202 | 13.9 | -644 |
| follower and later dn turn-off | 17.8 | 3.4 | 48.4 |

The divider row agrees with the step bench's charge run (-204 nA at tt, -637 nA at ff_cold). A mean of 17.8 nA is 0.57 fC a cycle, about 12 ps of static error with tt's 47.4 uA. At ff_cold 48.4 nA is 1.55 fC a cycle, about 25 ps with the 62 uA of code 25 there. The table of the CI run above shows the old pump. The step bench with the follower (`signoff sim signoff/koulock.toml step --corner NAME`, schematic, phase step at cycle 52) gave:

| Figure (step bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| net charge current at zero phase error, nA | 18.1 | 4.5 | 48.3 |
| static phase error of the run, ps | 7.7 | 2.5 | 18.6 |
| the model less the run, ps, DC pump halves | -0.5 | 3.1 | 0.1 |

The CI run's figures are in the README.
