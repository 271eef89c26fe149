# The ring model: from one fitted band and a band ratio to a table of every band

## Failure

ring_model.sv carried the f(vctl) fit of one band and gave every other band as that fit times BAND_RATIO to the power (code - FIT_BAND). Under Icarus 13 the power with a negative integer exponent gave an infinite frequency, so every band below the fitted one ran at infinity. The committed logic sets worked round it by putting the fit in band 0. The sets also held a straight-line ring with a band ratio of 1.12 and a 1 ns control lag, where the schematic at tt steps 5.4 % a band, each band spans about 3.3 to 1 over the vctl window, and the control path is a lead doublet with a time constant of about 4.2 ns and an immediate share of about 1.16.

## Fix

The ring model now holds a table of every band at up to eight vctl points, linear between the points and held at the end points outside them, with no power and no extrapolation. A real `scale` (1.0 at start) multiplies every band, and the logic bench's band-step sweep sets it in place of rewriting the table. The control lag and its immediate share are unchanged.

Icarus 13 takes no array parameters, so the table comes as scalars from koulock_parameters.svh (RING_POINTS, RING_VCTL_k and RING_FREQUENCY_b_k for band b at point k), and ring_model and koulock_model include that file themselves. A bench instantiates koulock_model by its ports alone, and picks its set by the folder it compiles in.

benches/parameters.py measures a whole set at a corner: the ring with its loads in all eight bands at 0.05 V, 0.25 V, the window's low end, the three preset taps and the window's high end, then the pumps, filter, control path and PFD reset at channel 2's code and lock as the logic's calibration picks them on that table.

The hand-written sets were rewritten for the table with the same straight lines, tabulated at 0 V and 1.8 V. `make model` on model_channel2.svh wrote a record byte for byte equal to the old model's, and the logic bench on the rewritten sets read the same 11 of 16 cases as before.

## Sets from the schematic

`make parameters` (benches/parameters.py) wrote tests/cases/logic_tt.svh, logic_ss_hot.svh and logic_ff_cold.svh from block runs of the schematic, and logic_out_of_band.svh from the tt set with every ring frequency times 1.662, which puts band 0's secant through the taps at the window's high end 5 % above 500 MHz. The figures below come from `python3 -m benches parameters --corner NAME`, two runs side by side, whose values the make target's runs matched.

| Figure (parameters bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 at the window's low and high ends, MHz | 1194.6, 357.1 | 892.5, 308.1 | 1681.7, 462.7 |
| band 7 at the window's low and high ends, MHz | 1770.6, 1315.2 | 1300.8, 967.2 | 2410.7, 1785.6 |
| channel 2 band, code, lock in V | 2, 49, 0.808 | 6, 85, 0.853 | 0, 25, 0.802 |
| control lag, ns, and immediate share | 3.92, 1.180 | 13.50, 1.055 | 5.20, 1.038 |
| narrow pump unit, up and dn, uA | 2.162, 2.166 | 1.751, 1.796 | 2.625, 2.683 |
| wide pump unit, up and dn, uA | 15.70, 15.59 | 12.36, 12.37 | 19.82, 19.56 |
| narrow pump offset, nA | -42.3 | 12.5 | -42.2 |
| R, Rs in Ohm | 4999, 744 | 5968, 897 | 4182, 620 |
| C1, C2 in pF | 58.23, 2.460 | 65.34, 2.770 | 51.50, 2.174 |
| PFD reset, ps | 269 | 347 | 206 |
| CPU time of the set's runs, s, two at a time (bench) | 472 | 361 | 605 |
| CPU time of the set's runs, s, one at a time (make parameters, three corners side by side) | 402 | 373 | 437 |

The bands are far from a fixed ratio apart: at the window's low end at tt band 1 runs 7.8 % above band 0 and band 7 3.8 % above band 6, and band 0 spans 3.3 to 1 over the window where band 7 spans 1.35 to 1.

On these sets the logic bench (`python3 -m benches logic`, model) passed 14 of its 16 cases, against 11 of 16 on the straight-line sets. prescaler_slip failed (wide did not rise within 128 cycles of the slip) and stopped_mon_clk failed (first count 615 after mon_clk returns). The reset test read 0 unknowns and 0 wrong.

The step bench with the table (`signoff sim signoff/koulock.toml step --corner tt`, schematic against the model, 1555 CPU-s) read phase_step_error_pct 2.48, frequency_step_error_pct 1.57, static_phase_difference_ps -0.47, wide_rose 0 and run_static_phase_magnitude_ps 3.70.
