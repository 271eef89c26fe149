# Ten transistor cycles lose lock in their first cycle

In the first signoff run of the loop bench, the settling runs at tt and ss_hot locked (tt: handover at 0.21 us, frequency error -34 ppm, narrow phase error 18.0 ps steady within 10.9 ps), but the transistor runs that start from their end state did not stay in lock. At ss_hot the ring ran at 1.35 GHz after 360 ns, and divider8 cycles held 20 to 44 ring cycles.

The cause is the start of the transistor run, not the loop. The run starts with the delay line's taps at their operating point, so for the first reference period the line has no history. ref_retimed has no edge until tap 15 carries a reference edge, while divider8 runs freely from t = 0 and gives its first edge at 10.9 ns. The narrow PFD then holds dn for 32 ns, which drives 140 uA through R and lifts vctl from 0.76 V to about 1.27 V. At the same time the wide PFD sees the combined clock without most of its edges, its pulses charge the indicator's capacitor by about 40 mV a nanosecond, and wide returns at about 50 ns. The wide loop then runs from a disturbed state for the rest of the run.

The fix is to start the run with the line filled: either the taps' and stages' nodes take their locked levels from the reference's known history through .ic, or the run holds both pumps off and the indicator at its state until the first retimed edge has passed. Neither is in this run yet, so lock_typical and lock_corners stay on the pending list.
