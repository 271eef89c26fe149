# ring_to_cmos loses its swing at band 7 when beta_bias runs high

With the ring_loads deck taking the converters' references from beta_bias, as the top does, the osc bench at ss, 1.71 V, 125 C with low passives (`make osc-crossings`, schematic) stopped: band 7 did not give full swing and divide by 4 at any vctl from 0 to 0.45 V, band 6 not below 0.2 V. There beta_bias gives about 31.7 uA where the corners give about 21.

## Failing case

| Point (slow, hot, low passives) | ring, MHz | ring_clk, V | prescaled |
|---|---|---|---|
| band 7, vctl 0.45 V, beta_bias | 1267.6 | 0 to 1.384 (full swing needs 1.539) | divides by 4 |
| band 7, vctl 0 V, beta_bias | 1372.9 | 0 to 0.151 | stopped |
| band 7, vctl 0 V, ideal 20 uA for both converters | 1374.8 | full swing | divides by 4 |
| band 7, vctl 0.45 V, ideal 20 uA for both converters | 1269.5 | full swing | divides by 4 |

The last two rows are the same deck with only the converters' references moved back to the kit mirror of an ideal 20 uA, the ring's still from beta_bias.

## Cause

The converters' references, and so their tails, rise with beta_bias's current by about half at this crossing. The run with the ideal source for the converters alone shows that their bias, not the ring, makes the difference. Which of the converter's nodes loses its level was not read: the triode loads' larger drop at the higher tail current is the likely one. The corners' rows do not show it, since at ss_hot the passives are high and beta_bias gives about 21 uA.

## Fix

Not made here. The converter needs a bias that follows the ring less steeply than beta_bias, or loads whose level does not move with its tail current. Until then the crossing's osc run fails, and the figures of that crossing in the design document come from its sweep, which ran before the failing step.
