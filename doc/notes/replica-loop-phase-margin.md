# The replica loop had 31 to 48 degrees of phase margin

replica_bias holds the replica's low level with an amplifier that drives vbn, the tail gates of the replica and of the three delay cells. Its loop runs from vbn through the replica tail MRTAIL, the replica node rep and the amplifier back to vbn.

## Failing case

Loop gain broken at the replica tail's gate, the osc bench's probe in its own copy of replica_bias, at both window ends of every band. At tt on the ring with the fixed part at eight times the reference and without RZERO (probe runs outside signoff, schematic):

| Injection | crossover, MHz | phase margin, deg | DC gain, dB |
|---|---|---|---|
| voltage alone | 85 to 178 | 28.7 to 42.5 | 50.3 to 55.4 |
| voltage and current, combined | 87 to 184 | 33.5 to 45.8 | 50.3 to 55.4 |

The same probe, combined injection, on the cells of commit 842da0a at every band end gave 33.3 to 40.6 deg at tt (crossover 98 to 195 MHz), 30.8 to 36.1 at ss_hot (77 to 144 MHz) and 35.6 to 48.3 at ff_cold (125 to 262 MHz). With RZERO the osc bench reads 74.2 to 98.7, 63.3 to 87.4 and 87.0 to 110.0 deg (`signoff sim signoff/koulock.toml osc --corner NAME`, schematic of commit 93b35d8).

A first probe that put its source between the amplifier's drains and vbn read a flat 430 up to 10 GHz. There the source sat between a small node (the amplifier's drains) and a large one (three tail gates), so the voltage injection measured the ratio of their capacitances and not the loop. The probe now breaks at MRTAIL's gate, whose driving side carries the tail gates' capacitance, and combines a voltage and a current injection at the same break, so no impedance ratio remains.

## Cause

The replica's loads are in saturation at the replica's low level, so rep is a high-impedance node: the gain from the tail gate to rep is about 31 at tt, and that stage has its pole near 80 MHz. The amplifier's own pole at vbn sets the crossover at 90 to 180 MHz, past that pole.

## Attempts

At tt, bands 5 and 7 at 0.45 V and band 0 at 1.15 V, voltage injection:

| Change | smallest margin, deg | crossover, MHz |
|---|---|---|
| none | 28.7 | 164 to 178 |
| amplifier pair at W 4 um | 37.4 | 132 to 143 |
| amplifier mirror at W 2 um, L 0.5 um | 33.9 | 166 to 181 |
| both | 42.5 | 134 to 145 |

A smaller crossover slows the tail's response to vctl, which is the ring's control path. A resistor between the amplifier's output and the delay cells' tail gates instead gives the loop a zero with their capacitance and keeps the crossover. Ideal resistors, combined injection, every band end:

| Resistor | tt | ss_hot | ff_cold | slow and cold | slow, hot, low passives | fast and hot |
|---|---|---|---|---|---|---|
| 200 Ohm | 58.9 | 47.8 | 72.4 | | | |
| 300 Ohm | | 54.9 | | 57.0 | 55.8 | 71.8 |
| 400 Ohm | | 60.6 | | | 61.7 | |

A res_high_po of W 0.69 um and L 0.82 um, which a sheet of about 320 Ohm would make 380 Ohm, reads 912 Ohm at tt (op of a 1 mA source through it), since its ends add about 500 Ohm. It gave 92.9 deg at tt with a crossover up to 355 MHz, and a ring tail lag of about 2 ns. W 1.41 um and L 0.5 um reads 393 Ohm.

## Fix

RZERO, a res_high_po of W 1.41 um and L 0.5 um, joins the amplifier's output (vbn_drive, which also drives the replica tail) to vbn at the delay cells' tail gates. The osc bench prints the smallest margin over every band end, and osc_replica_margin holds it at 50 deg or more at every corner.

## Test

osc_replica_margin and its copies at the crossings in signoff/koulock.toml, and the probe's own tests in tests/test_osc.py.
