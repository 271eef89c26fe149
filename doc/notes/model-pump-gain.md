# The linear loop's pump gain

The model bench's linear loop took Icp from the DC halves of pump_narrow, an operating point of each half alone. A pulse's current outlasts the PFD's pulse, so the pump delivers more charge per unit of phase error than its DC current: the step bench's charge runs read 53.8 and 52.3 uA at channel 0 at tt against 47.4 uA DC, and the linear loop's narrow bandwidth read low by about a tenth.

## Fix

The narrow loop on every channel now takes Icp as the loop sees it, from two charge runs at the channel's code and lock voltage (benches/model.py, pump_gain). Each run drives the narrow PFD at 31.25 MHz with its feedback 200 ps late or 200 ps early and the wide PFD at 250 MHz on time, into pump_narrow (enabled) and pump_wide (disabled), with vctl held at the lock voltage by a zero-volt probe (deck model_pump_charge). The mean probe current over a reference cycle falls by the up half times 200 ps over 32 ns when the feedback is late and rises by the dn half when it is early, so

    Icp = (up + dn) / 2 = (I_early - I_late) T / (2 x 200 ps)

with T the reference period of 32 ns. The on-time run, which the step bench needs for the halves apart and for the net charge at zero phase error, drops out of the mean, so the model bench does not run it. The wide loop keeps the DC halves of pump_wide.

pump_charge and effective_halves moved from the step bench to benches/model.py, and the step bench and the parameter sets call them there on the full form. After the move `signoff sim signoff/koulock.toml step --corner tt` (schematic, commit cc3e9fd, 891 CPU-s) read the halves 53.83 and 52.32 uA, 18.1 nA at zero phase error, and phase and frequency step errors of 7.59 and 5.83 %, static phase error 8.33 ps and model less run -5.11 ps, the same as the design's step table.

## The cheaper form

The step bench's form settles for two reference cycles, measures three, and limits the step to 10 ps. Its runs took 28 to 33 CPU-s each on this machine, nine of them for a model bench's three channels. The forms below ran at tt on the schematic, each at the channel's code and lock voltage of the model bench (channel 0 code 24 at 0.970 V, channel 1 code 24 at 0.756 V, channel 2 code 49 at 0.807 V), through pump_charge from a script outside signoff, on the header that the benches write for a run outside it (make bench-NAME). The model bench's own late and early runs under signoff read the same Icp as the 20 ps rows, 53.3, 51.8 and 106.3 uA. The halves and Icp come from the on-time, late and early runs of each form, with the change against the full form in brackets, in %.

| Channel | Settling cycles, measured cycles, step limit in ps | up, uA | dn, uA | Icp, uA | net at zero error, nA | CPU-s of the on-time, late and early runs |
|---|---|---|---|---|---|---|
| 0 | 2, 3, 10 (full) | 53.82 | 52.33 | 53.08 | 18.0 | 28.1, 28.4, 29.4 |
| 0 | 1, 1, 5 | 53.80 (-0.05) | 52.31 (-0.03) | 53.06 (-0.04) | 18.2 | 19.9, 19.8, 20.1 |
| 0 | 1, 1, 10 | 53.83 (+0.00) | 52.34 (+0.03) | 53.08 (+0.02) | 18.1 | 11.4, 11.1, 11.3 |
| 0 | 1, 1, 15 | 53.95 (+0.23) | 52.32 (-0.01) | 53.14 (+0.11) | 18.3 | 8.2, 8.2, 8.6 |
| 0 | 2, 1, 20 | 54.09 (+0.49) | 52.48 (+0.29) | 53.28 (+0.39) | 17.9 | 9.9, 10.0, 10.5 |
| 0 | 1, 1, 20 (the linear loop's) | 54.09 (+0.49) | 52.49 (+0.31) | 53.29 (+0.40) | 18.0 | 6.5, 6.5, 6.4 |
| 0 | 1, 1, 25 | 53.50 (-0.60) | 53.49 (+2.23) | 53.50 (+0.80) | 13.7 | 6.0, 6.5, 6.3 |
| 0 | 1, 1, 30 | 54.26 (+0.81) | 52.15 (-0.33) | 53.21 (+0.25) | 16.2 | 5.3, 5.0, 5.4 |
| 0 | 1, 1, 40 | 55.82 (+3.70) | 52.39 (+0.13) | 54.10 (+1.94) | 20.4 | 4.1, 4.1, 4.3 |
| 1 | 2, 3, 10 (full) | 50.72 | 52.73 | 51.72 | -37.5 | 28.1, 28.9, 29.6 |
| 1 | 1, 1, 10 | 50.72 (+0.01) | 52.73 (+0.02) | 51.73 (+0.01) | -37.5 | 11.0, 11.5, 11.2 |
| 1 | 1, 1, 15 | 50.79 (+0.14) | 52.73 (+0.01) | 51.76 (+0.08) | -37.4 | 8.0, 7.9, 8.0 |
| 1 | 1, 1, 20 (the linear loop's) | 50.82 (+0.19) | 52.78 (+0.11) | 51.80 (+0.15) | -36.5 | 6.4, 6.5, 6.3 |
| 2 | 2, 3, 10 (full) | 105.90 | 106.14 | 106.02 | -42.8 | 31.2, 32.1, 32.8 |
| 2 | 1, 1, 10 | 105.91 (+0.01) | 106.18 (+0.03) | 106.05 (+0.02) | -42.6 | 12.5, 14.5, 12.3 |
| 2 | 1, 1, 15 | 106.14 (+0.22) | 106.16 (+0.02) | 106.15 (+0.12) | -42.3 | 8.4, 11.9, 9.3 |
| 2 | 1, 1, 20 (the linear loop's) | 106.25 (+0.33) | 106.36 (+0.21) | 106.30 (+0.27) | -41.3 | 6.8, 7.1, 6.8 |

One settling cycle is enough: the narrow PFD's first pulse carries its start from the operating point, and the form with two settling cycles read the same halves within 0.02 %. One measured cycle is enough, because every cycle of the run is the same. Each run now stops at its window's end, half a period earlier than before. The full form read 53.82 and 52.33 uA at channel 0 both ways, at 31.0 to 31.4 CPU-s a run before and 28.1 to 29.4 after.

The step limit sets the error. At 10 ps and below the halves hold within 0.05 %. From 15 ps they drift high, and not evenly with the step: 20 ps read at most 0.49 % high over the three channels, 25 ps read dn 2.23 % high, 30 ps up 0.81 % high and 40 ps up 3.70 % high. The linear loop takes 20 ps, the coarsest limit at which no finer limit tried missed by 1 %. Its Icp lies 0.15 to 0.40 % above the full form's. On the tt run's channel 0 fits the linear loop reads 2.452 MHz and 53.77 deg with the 20 ps form's 53.29 uA, 2.443 MHz and 53.82 deg with the full form's 53.08 uA, and 2.201 MHz and 54.80 deg with the DC 47.42 uA (model/linear.py).

| Charge runs of a model bench at tt, three channels | Runs | CPU-s |
|---|---|---|
| full form, on-time, late and early | 9 | 269 |
| the linear loop's form, late and early | 6 | 40 |

The net current at zero phase error moves by up to 3.5 % at 20 ps (channel 2, -41.3 against -42.8 nA), so the step bench and the parameter sets, which take it for the static phase error, keep the full form.
