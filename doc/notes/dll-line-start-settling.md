# delay_line: the line slows for five periods after it starts from rest

A mismatch sample of the dll bench was first meant to start at the control where the line spans one period and to settle within about two periods. The control came from two runs with the control forced, each timing the first reference edge through the line from its operating point. The line does not keep that delay once the reference runs, and the loop takes 14 to 16 periods to come to rest after it.

## What was seen

All runs are on the schematic, with the top's reference side (benches/decks/reference_side.sp). Samples use signoff's header for that sample number (seeded kit mismatch).

With the control forced to 0.407 V at tt, without mismatch, the delay from each reference edge to tap16 was:

| Reference edge | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| Line delay, ns | 32.03 | 32.25 | 32.63 | 32.84 | 32.91 |
| Mean of pbias over the period, mV | 554.7 | 556.9 | 558.8 | 560.0 | 560.4 |

pbias sits at 560.9 mV at the operating point. The first reference edge pulls it down by 5 mV within 1 ns, and so does each later edge into stage 0. From the third period on pbias swings by about 5 mV within each period about a mean near its operating point, but it takes four to five periods to get there, and the line slows by 0.9 ns meanwhile, about 13 mV of control. Why pbias recovers so slowly is not shown yet. The node carries the gates of the sixteen starving pfets, about 5 pF, and the recovery looks like a pole near 50 ns, twice the 25 ns that the pump's design expected.

Sample 1 at tt, free from the control for one period at the operating point (0.401 V), followed that slowing. The loop drove the control down by 14 mV to 388.5 mV by the eighth period and then crept back by 0.1 to 0.4 mV a period. Its control moved by less than 0.5 mV over four periods only from about the tenth period on, and the worst spacing of a period moved between 62 and 133 ps on the way. The same sample held at 387.9 mV for four periods, the control that a held estimate gave for its settled line, and then released, took as long: the bias still slowed when the loop took over, and the control crept for another nine periods.

Sample 1 at ss_hot, run free for 14 periods before its 4 measured ones, gave an edge error of 155.0 ps with the control moving 0.26 mV over the measured periods. Run for 26 periods before them it gave 156.2 ps with 0.07 mV. In the long run the worst spacing of each period lay between 138 and 157 ps from the sixteenth period on.

## What it means

A line started from rest, whatever its control, is in lock only once its bias has settled and the loop has crept after it. The dll bench's mismatch samples therefore settle for 16 periods before they measure 4, where about 10 in all were planned, and fail unless the control has moved by less than 0.5 mV over the measured periods. A sample simulates 640 ns at the tight truncation tolerance and two estimates of 48 ns, against 882 ns for the lock from minimum delay that it replaces, and took 220 to 370 CPU-s under this session's load against about 380.

Any run of the top that starts the line from its operating point sees the same slowing. The pbias node of dll_pump is the place to look.
