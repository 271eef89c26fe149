# Bands 0 and 1 barely overlapped with the ring's reference from beta_bias

Every ring bench fed the ring's reference from an ideal 20 uA through a kit mirror, where the top feeds it from beta_bias. beta_bias's current follows the resistor and the temperature: 13.9 uA at ss, 1.71 V, -40 C with high passives and 31.7 uA at ss, 1.71 V, 125 C with low passives. The fixed part of the slice bias, twelve times the reference, followed it.

## Failing case

The ring_loads deck with beta_bias in place of the ideal source, band 0 at the window's low end (0.45 V) against band 1 at its high end (1.06 V), at ss, 1.71 V, 125 C, low passives (probe runs of the osc bench's sweep outside signoff, schematic):

| Fixed part | band 0 / band 1 overlap, % | band 1 / band 2 overlap, % |
|---|---|---|
| 12 times the reference (as drawn before) | 0.57 | 6.13 |
| 10 times | 5.62 | 11.30 |
| 8 times | 12.90 | 18.67 |
| 8 times, MNFIX and MND at W 8 um, RNF and RND at L 12.3 um (kept) | 9.33 | 15.02 |

## Cause

At the high end of the window the tuned part has almost gone, so the slice bias there is the fixed part alone. The fixed part follows the reference, and at the high reference current it holds each band's slowest point up, so a band spans less: band 0 read 449.7 to 343.0 MHz there, a span of 1.31, against 1.64 at tt with the ideal source. The step from band 0 to band 1 (2.8 to 3.8 units) stays about 1.29, so the bands hardly meet.

## Fix

The fixed part is eight times the reference in place of twelve (MNFIX at mult 8, RNF at two thirds of its width). The tuned part is then a larger share of the slice bias at every corner and every band spans more. The slices are unchanged. The deck ring_loads takes the ring's and both converters' references from a beta_bias instance as the top does.

## Test

osc_band_overlap at every corner, and its copies at the slow and cold and the fast and hot crossings in signoff/koulock.toml. `make osc-crossings` runs the osc bench at those two and at the passives' crossings. The figures are in the design document's oscillator section.
