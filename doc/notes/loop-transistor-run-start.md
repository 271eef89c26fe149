# Ten transistor cycles lost lock in their first cycle

In the first signoff run of the loop bench, the settling runs at tt and ss_hot locked (tt: handover at 0.21 us, frequency error -34 ppm, narrow phase error 18.0 ps steady within 10.9 ps), but the transistor runs that started from their end state did not stay in lock. At ss_hot the ring ran at 1.35 GHz after 360 ns, and divider8 cycles held 20 to 44 ring cycles.

The cause was the start of the transistor run, not the loop. The run started with the delay line's taps at their operating point, so for the first reference period the line had no history. ref_retimed had no edge until tap 15 carried a reference edge, while divider8 ran freely from t = 0 and gave its first edge at 10.9 ns. The narrow PFD then held dn for 32 ns, which drove 140 uA through R and lifted vctl from 0.76 V to about 1.27 V. At the same time the wide PFD saw the combined clock without most of its edges, its pulses charged the indicator's capacitor by about 40 mV a nanosecond, and wide returned at about 50 ns.

## Fix

The transistor run now starts with every block in a running state, taken from three runs:

| Blocks | State from |
|---|---|
| ref_buffer, delay_line, edge_combiner, ref_retimer | the line run: the reference side alone with the top's loads, locked for 0.9 us, every node kept over its last period |
| ring, converters, prescaler, divider8, monitor_divider | the alignment run: the whole top with the pumps off, every node kept 3 ns before a divider8 edge |
| vctl, the filter's C1 node, the indicator's capacitor | the settling run's end |

The instant taken from the line run is the one at which the next retimed reference edge comes 3.2 ns later, so the run starts with the retimed edge 200 ps after divider8's first edge, and the reference source continues the line run's reference from that instant. All other nodes (PFDs, pumps, bias, the indicator's comparator) start from the operating point with those nodes held.

Two more faults showed once the line was filled. divider8 can leave the operating point in a state that gives one short cycle (five prescaler cycles at tt), so the alignment run now keeps the state before an edge that ends two cycles of eight. The ring curve of the oscillator fit was taken 3 to 12 ns after the ring's kick, while its replica bias was still settling, and read 0.37 % fast against the same ring in the top after 90 ns, so the fit now measures from 40 to 52 ns.

In the CI run on the fixed bench, the transistor runs held 32 ring cycles and 2 monitor cycles in every divider8 cycle at every corner, and the first cycle's pumping raised vctl and moved the phase error from -184, -171 and -186 ps to -49, -41 and -8 ps at tt, ss_hot and ff_cold. The transistor ring in the top still runs about 0.1 % slower than the fitted oscillator at the same vctl, so the phase error then drifts to between +139 and +220 ps before the loop turns it.

## The start placed by a first run

The first retimed edge still came 170.9 to 185.9 ps after divider8's first edge in later rehearsals, against the intended 200 ps, because the line run's record is kept at steps of up to 100 ps, and the narrow PFD started from its operating point with up and dn high. The bench now reads both first edges in a first run of 4.5 ns, takes the ring and dividers from the alignment record that much earlier or later, and starts the narrow PFD idle. At tt the first error reads -200.3 ps and at ff_cold -198.6 ps (`signoff sim` on the schematic, doc/notes/loop-step-levers.md).
