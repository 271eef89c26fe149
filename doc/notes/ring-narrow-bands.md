# Ring redesigned for narrow bands

The first ring held its replica's low level at vctl, so the swing ran from vdd down to vctl and the tuned half of each symmetric load carried most of the current at the low bands. Each band spanned about 3.3 to 1 over the window, |Kvco|/f ran from 0.28 to 2.38 per volt, and at ff_cold band 7 reached 3.0 GHz at vctl 0 V, past the prescaler. The ring also ran on 0.54 mA at 1 GHz and set the jitter (doc/notes/noise-ring-phase-noise.md).

## The design now

| Part | What it does |
|---|---|
| band slices | pfet_01v8_lvt slices of one unit (W 2.35 um, L 0.5 um): 2.8 units always on, then 1, 2 and 4 units switched at their gates by the band bits. Their gates sit at vbpb |
| vbpb | a diode that carries 120 uA from beta_bias's filtered reference plus a tuned part that falls as vctl rises. So vctl scales every slice of every band by the same share, and each band spans the same ratio |
| tuned part | a pfet at vctl with a 0.9 kOhm source resistor (RDEG), mirrored into vbpb. The resistor makes the current nearly linear in vctl over the window |
| reference | 20 uA from a fifth output of beta_bias, through 200 kOhm and 3.4 pF (a pole near 230 kHz), so the bias's noise above that does not move the ring |
| replica | a quarter-size copy of one side and a faster amplifier hold the replica's low level at 0.45 vdd, independent of vctl |
| pair and tail | nfet_01v8_lvt W 76 um L 0.3 um and W 280 um: about 3.6 times the first ring's current at 1 GHz, for node charge |

## Failures on the way

All from prototype decks of the ring with its top loads (ring_loads.sp) and from `signoff sim signoff/koulock.toml osc --corner NAME` on the schematic.

| Attempt | Result | Cause | Fix |
|---|---|---|---|
| fixed part from a res_high_po to vss, tuned part a plain pfet at vctl | band 0 at the window's low end read 669 MHz at ss_hot and 1433 MHz at ff_cold, a spread of 2.1 | the resistor's current rises at ff_cold (low R) and the plain pfet's current follows the process, on top of the ring's own spread | fixed part from beta_bias, tuned part through a source resistor |
| tuned part as a pfet pair steered by vctl against the low level | the pair's tail sat at 1.7 V and its current source was in triode, 35 of 100 uA | no headroom for a pfet pair whose gates sit near 0.8 V | dropped |
| the same as an nfet pair | tail node at 0.04 V, the tail in triode | no headroom below gates at 0.45 to 0.8 V | dropped, the source-degenerated pfet kept |
| slices at L 1 um with a 200 fF capacitor on vbpb | control path of 5.8 ns at tt, immediate share -0.19 | about 2.7 pF of slice gates on vbpb, driven by the diode's 0.5 mS | slices at L 0.5 um (a quarter of the gate area for the same conductance), no capacitor on vbpb, sel lines decoupled by 4 um MIM squares, the bias current doubled: 1.35 ns and -0.40 at tt |
| MLIM as a hard cap on the tuned part | the ring at vctl 0 V still ran 17 % above the window's low end at ff_cold | MLIM works in triode at these currents and caps softly | the whole ring sized 8 % slower instead (W 76 for 64 um), so band 7 at vctl 0 V reads 2.24 GHz at ff_cold |

The negative immediate share means that a vctl step first moves the frequency the other way for about a nanosecond: the slices move at once while the tail follows through the replica. The settling run's oscillator and the model carry it as measured (a zero in the right half plane at about 300 MHz at tt).

## Corner spread

With the reference fixed the ring still runs about 1.7 times faster at ff_cold than at ss_hot at the same band and vctl, because its nodes swing only about 0.5 V and the slices work in triode, so the delay follows the devices' mobility. The bands therefore cover about 4.7 to 1 at each corner (320 to 1490 MHz at tt) in place of the plan's 3.3, with steps of 9 to 31 % between codes in place of about 12 %. Every osc row holds at every corner with these bands.
