# The narrow pump's first correction carries more charge than Icp times its width

The loop bench judges the narrow pump by the charge of its first correction in the transistor run (doc/notes/loop-transistor-run-could-not-fail.md). The charge into vctl, integrated through vnarrow_current, must lie within 25 % of Icp (code x 2 uA) times the width of dn less the width of up. It does not at any corner.

| Figure (transistor run, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 2, 49 | 6, 85 | 0, 25 |
| dn and up at vdd/2, ps after divider8's first edge | 279 to 721, 450 to 714 | 357 to 869, 524 to 860 | 218 to 612, 403 to 604 |
| dn less up, ps | 179.3 | 177.3 | 192.7 |
| charge asked, fC | 17.57 | 30.14 | 9.64 |
| charge into vctl, fC | 23.66 | 21.67 | 24.58 |
| ratio | 1.35 | 0.72 | 2.55 |

The figures come from `python3 -m benches loop` at tt and ff_cold, and at ss_hot from the bench's transistor chain alone (fit, line run, alignment and both transistor runs, run by a script outside the project after the whole bench had stopped in its alignment), with the charge window from 0.2 ns before divider8's first edge to 6 ns after it. The ff_cold figures were taken with that window from the waveforms of a run whose bench still opened the window 1 ns before the edge. There the window caught the end of the narrow PFD's start from its operating point (up and dn both high for the first 2 ns, -2.79 fC at tt), and an earlier tt run read 20.92 fC, a ratio of 1.16 that passed.

## What the current shows

Binned in 100 ps steps after divider8's first edge, the current into vctl at tt starts about 120 ps after dn rises and reaches 92 uA on average from 0.5 to 0.7 ns, while up is already high from 0.45 ns. Over the overlap of up and dn the sink half does not cancel the source half, so the charge follows dn's width more than dn's width less up's. At ff_cold the current peaks at 118 uA with Icp at 50 uA and averages 105 uA from 0.4 to 0.5 ns, again while both are high. After 1 ns less than 0.05 fC flows in either run, so no slow tail adds to the figure. At ss_hot the error turns the other way: the slow switches of code 85 deliver 28 % less than asked within the same pulse, with a peak of 139 uA against an Icp of 170 uA.

Both pumps steer each current between vctl and a dummy node held near mid-supply, and the loop locks vctl at 0.80 to 0.81 V at channel 2. A steering switch that turns on towards vctl first shares the charge of its source or sink node, which sits at the dummy's voltage, with vctl. A node above vctl gives a positive kick at both turn-ons, which matches the excess seen here. This reading is an inference from the current's shape. The dummy node's voltage was not recorded in these runs.

## Effect on the loop

The same excess sets the narrow loop's static phase error (doc/notes/loop-static-phase-error.md). At rest the net charge of a cycle is zero, so the feedback must lag until up is longer than dn by the excess over Icp. At code 25 the same charge is worth twice the time of code 49, which is why ff_cold carries the largest error.

## Fix

The work goes into pump_narrow: hold its dummy node at vctl with a unity-gain follower from vctl, where it now sits at mid-supply on a resistor divider, and match the turn-on of the sink and source switches. pump_wide's follower holds its dummy node near mid-supply too (0.83 V at tt), so the same applies there. The judge and its 25 % stay as they are. The bench's transistor run then shows whether the charge comes within 25 % at every corner.

## How the bench judges it now

The charge is the bench's figure loop.charge_ratio, held within 25 % of one by its own rows (loop_first_charge_low and loop_first_charge_high), and those rows stand unmet on the pending list with the figures above. loop.locked keeps what a lock needs: the settling run at rest, the right counts, and a first correction of the right sign that exceeds the ring's walk. A dead pump fails that judge, as the pumps_off run shows at every corner, and a pump at half or twice its current fails the charge rows. The pump fix above is the next attempt.
