# ring_to_cmos loses its swing at the passives' crossings with beta_bias's reference

With the ring_loads deck taking the converters' references from beta_bias, as the top does, the osc bench stopped at both passives' crossings (`make osc-crossings`, schematic). At ss, 1.71 V, 125 C with low passives, where beta_bias gives about 31.7 uA, band 7 did not give full swing and divide by 4 at any vctl from 0 to 0.45 V, band 6 not below 0.2 V. At ff, 1.89 V, -40 C with high passives, where beta_bias runs low, bands 4 to 7 failed at every vctl up to 0.45 V and band 3 below 0.2 V.

## Failing case

| Crossing | point | converters' reference | ring, MHz | ring_clk, V | prescaled |
|---|---|---|---|---|---|
| ss, 1.71 V, 125 C, low passives | band 7, vctl 0.45 V | beta_bias | 1267.6 | 0 to 1.384 (full swing needs 1.539) | divides by 4 |
| ss, 1.71 V, 125 C, low passives | band 7, vctl 0 V | beta_bias | 1372.9 | 0 to 0.151 | stopped |
| ss, 1.71 V, 125 C, low passives | band 7, vctl 0 V | ideal 20 uA | 1374.8 | full swing | divides by 4 |
| ss, 1.71 V, 125 C, low passives | band 7, vctl 0.45 V | ideal 20 uA | 1269.5 | full swing | divides by 4 |
| ff, 1.89 V, -40 C, high passives | band 4, vctl 0.45 V | beta_bias | 1230.0 | 0.44 to 1.908 (full swing needs 0.189) | divides by 4 |
| ff, 1.89 V, -40 C, high passives | band 7, vctl 0.45 V | beta_bias | 1659.7 | 1.48 to 1.908 | stopped |
| ff, 1.89 V, -40 C, high passives | band 7, vctl 0.45 V | ideal 20 uA | 1658.9 | full swing | divides by 4 |
| ff, 1.89 V, -40 C, high passives | band 7, vctl 0 V | ideal 20 uA | 1804.9 | full swing | divides by 4 |

The rows with the ideal source are the same deck with only the converters' references moved back to the kit mirror of an ideal 20 uA, the ring's still from beta_bias.

## Cause

The converters' references, and so their tails, follow beta_bias's current, about half as much again at the slow and hot crossing and below the corners' at the fast and cold one (its current there was not read). The runs with the ideal source for the converters alone show that their bias, not the ring, makes the difference. Which of the converter's nodes loses its level was not read: with the tail high, the triode loads' larger drop is the likely one, and with it low, the converter's slew at 1.2 to 1.7 GHz. The corners' rows do not show it, since at ss_hot the passives are high and beta_bias gives about 21 uA.

## Fix

Not made here. The converter needs a bias that follows the ring less steeply than beta_bias, or loads whose level does not move with its tail current. Until then both passives' crossings fail the osc bench, and their figures in the design document come from their sweeps, which ran before the failing step.
