# The narrow pump's first correction carries more charge than Icp times its width

The loop bench judges the narrow pump by the charge of its first correction in the transistor run (doc/notes/loop-transistor-run-could-not-fail.md). The charge into vctl, integrated through vnarrow_current, must lie within 25 % of Icp (code x 2 uA) times the width of dn less the width of up. With the divider dummy node it did not at any corner.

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

Both pumps steer each current between vctl and a dummy node held near mid-supply, and the loop locks vctl at 0.80 to 0.81 V at channel 2. A steering switch that turns on towards vctl first shares the charge of its source or sink node, which sits at the dummy's voltage, with vctl. A node above vctl gives a positive kick at both turn-ons, which matches the excess seen here. This reading was first an inference from the current's shape. The runs of pump_narrow alone described under Fix confirm it: the dummy node rested at 0.88 V with vctl at 0.81 V at tt.

## Effect on the loop

The same excess set the narrow loop's static phase error (doc/notes/loop-static-phase-error.md). At rest the net charge of a cycle is zero, so the feedback must lag until up is longer than dn by the excess over Icp. At code 25 the same charge is worth twice the time of code 49, which is why ff_cold carried the largest error. With the fix below, the loop bench's static_phase_ps reads 31.1 ps at tt, 15.7 ps at ss_hot and 23.4 ps at ff_cold, where it read 5.4, 68.2 and 127.9 ps.

## Fix

pump_narrow now holds its dummy node at vctl with a unity-gain follower in place of the divider, and the pull-ups of the NAND that drives its dn switch are half width, so the source half's current ends as late after dn as the sink half's after up (doc/notes/pump-narrow-dummy-follower.md). pump_wide keeps its mid-supply follower. The judge and its 25 % stay as they are.

| Figure (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| charge_ratio, loop bench transistor run | 0.997 | 0.945 | 1.174 |
| charge into vctl and asked, fC, same run | 17.61 and 17.65 | 28.64 and 30.30 | 11.38 and 9.69 |
| charge into vctl over the pump bench's unit times dn less up, same run | 1.01 | 1.21 | 0.95 |
| ratio, pump_narrow alone with the loop's pulses, divider | 1.29 | 0.79 | 2.57 |
| ratio, pump_narrow alone with the loop's pulses, follower | 0.99 | 0.87 | 1.18 |

The tt column comes from `signoff sim signoff/koulock.toml loop --corner tt` (3821 CPU-s), which also gave locked = 1, static_phase_ps = 31.1, power_mw = 6.89 and pumps_off_corrected = 0. The same bench gave at ss_hot (3537 CPU-s) locked = 1, static_phase_ps = 15.7 and pumps_off_corrected = 0, and at ff_cold (4453 CPU-s) locked = 1, static_phase_ps = 23.4 and pumps_off_corrected = 0. The last two rows come from a deck outside the project that drives pump_narrow from the narrow PFD with fb ahead by the loop's dn-less-up time and vctl held at 0.80 to 0.81 V by a source.

In these runs the bench's asked charge took the unit current as 2 uA at every corner. pump_reference sets the unit to a fixed fraction of vdd over R, so the unit moves with the corner: the pump bench's icp1_ua at code 44 reads 86.6 uA at tt, 68.7 uA at ss_hot and 109.0 uA at ff_cold, a unit of 1.97, 1.56 and 2.48 uA. A pump that delivers exactly its Icp times dn less up therefore reads about 0.78 at ss_hot and 1.24 at ff_cold, within 4 % and 1 % of the rows' limits. The 28 % shortfall at ss_hot in the first table is mostly this, not slow switches. Against the pump bench's unit, the fixed pump delivers 101 % of its ask at tt, 121 % at ss_hot and 95 % at ff_cold. The later dn turn-off was matched at tt, and the halves' timing does not track exactly over the corners. The margins to the rows are 0.20 at ss_hot and 0.08 at ff_cold. Judged against the pump's own current instead of 2 uA a code, ss_hot would read about 1.21, 0.04 under the upper limit.

## How the bench judges it now

The charge is the bench's figure loop.charge_ratio, held within 25 % of one by its own rows (loop_first_charge_low and loop_first_charge_high), and those rows stood unmet on the pending list with the figures of the first table. loop.locked keeps what a lock needs: the settling run at rest, the right counts, and a first correction of the right sign that exceeds the ring's walk. A dead pump fails that judge, as the pumps_off run shows at every corner, and a pump at half or twice its current fails the charge rows. The pump fix above meets both rows at every corner.

## The judge takes the pump's own current

The runs above asked for code x 2 uA times dn less up. The loop bench now takes Icp from an operating point of pump_narrow at the loop's code, with vctl at the transistor run's start (the mean of both halves, the bench's run channel2_pump, printed as icp_narrow_ua), as the judge was meant to. Judged so, the three runs above read 1.014, 1.216 and 0.946, with Icp of 96.4, 132.1 and 62.0 uA from the bench's own pump operating point run on each run's netlist and start vctl. The CI run's figures are in the README.

With the narrow PFD started idle and the first edges placed by a first run (doc/notes/loop-step-levers.md), the charge ratio at tt reads 1.010 where it read 1.054 on the same tree before (`signoff sim`, schematic).
