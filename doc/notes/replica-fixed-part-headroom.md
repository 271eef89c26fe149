# MNFIX worked in triode at ss_hot

MNFIX sinks the fixed part of the slice bias from vbpb through its source resistor RNF. At ss_hot the slice bias diode takes more voltage, so vbpb sits lower.

## Failing case

Operating point of the ring_loads deck at ss_hot, band 0 (ring at its balanced operating point, schematic):

| MNFIX | vctl, V | vds, V | vdsat, V |
|---|---|---|---|
| W 4 um, mult 8, RNF L 16.4 um | 0.45 | 0.289 | 0.331 |
| W 4 um, mult 8, RNF L 16.4 um | 0.90 | 0.410 | 0.324 |
| W 8 um, mult 8, RNF L 16.4 um | 0.45 | 0.253 | 0.247 |
| W 8 um, mult 8, RNF and RND L 12.3 um (kept) | 0.45 | 0.332 | 0.246 |
| W 8 um, mult 8, RNF and RND L 12.3 um (kept) | 0 | 0.271 | 0.248 |

## Cause

RNF dropped about 0.37 V, and MNFIX's own saturation voltage at W 4 um was 0.33 V at ss_hot. With vbpb near 0.65 V at the window's low end there was no room for both.

## Fix

MNFIX and its reference MND at W 8 um, which lowers the saturation voltage by about 80 mV, and RNF and RND at L 12.3 um in place of 16.4, which lowers the drop by a quarter. The degeneration is smaller by the same quarter, so the fixed part's own noise is a little larger. The noise bench was not run on this change.
