# Noise bench: a stage's slew jumped between its rising and falling edges

The noise budget divides each timing stage's noise at its threshold by the slew of its output in a running transient. The slew was the median |dv/dt| over every crossing of the node, rising and falling together. When the kick run grew from 24 to 72 kicks, with no change to any circuit, ring_to_cmos's jitter went from 0.44 to 0.52 ps at tt.

## Cause

Where a node's two edges differ and come in nearly equal numbers, the median of both together is the one or the other, or between them, by one crossing more of either kind.

| Slew at tt, V/ns (kick run of the noise bench, schematic) | both edges, 24 kicks | both edges, 72 kicks | rising, 24 and 72 kicks | falling, 24 and 72 kicks |
|---|---|---|---|---|
| xconverter.dn | 4.85 | 3.77 | 6.01, 6.00 | 3.36, 3.36 |
| prescaled | 22.2 | 24.4 | 21.6, 21.8 | 27.1, 27.3 |
| xprescaler.q1 | 21.5 | 18.5 | 22.0, 21.9 | 15.5, 15.5 |
| xprescaler.out_n | 25.1 | 21.2 | 17.1, 17.1 | 25.4, 25.3 |

## Fix

Each edge's own median holds still. A stage whose edge on the path the bench does not name takes the slower edge's median, so its noise is not understated. The reference side's stages name the edge of the reference's rising edge at each node. With the fix, `python3 -m benches.noise --corner tt` on the schematic of commit 72132e2 gives ring_to_cmos 0.59 ps, tspc_prescaler 0.27, divider8 0.27, ref_retimer 0.27 and pfd 0.56 ps, against 0.44, 0.20, 0.24, 0.25 and 0.55 ps before.
