# The ring's bias noise: beta_bias through the reference, the select lines, and correlation

replica_bias makes the ring's bias from a 20 uA reference that beta_bias gives it (bias_ring in spice/koulock.spice): vbn for the tails, vbpb for the band slices, and the band select lines sel0 to sel2, which carry vbpb or vdd by band bit to the slices' gates. The noise budget counted vbn and vbpb alone, each through the ring's sensitivity to it, and added their shares in power.

## Failures

- The noise decks fed the replica's reference from a noiseless 20 uA sink, so beta_bias's noise never reached the ring through its reference.
- The select lines were held in the kick run only as far as vbpb's own step carried them: vbpb's sensitivity of 3.3 GHz/V held the lines' share, and their own noise (switches, 16 um2 capacitors) was not counted.
- One noise source in the replica moves vbn and vbpb together, and adding their shares in power drops that correlation.

## Fix

- noise_ring_cell.sp feeds the replica from beta_bias's ring output through a probe, as the top does, with beta_bias's other outputs held near their loads' level. A copy of the replica sits beside it on a noiseless sink, which the bench sets to beta_bias's current, and the bench checks that the two copies' bias nodes agree within 0.1 mV.
- The kick run steps each of vbn, vbpb, sel0, sel1 and sel2 by 5 mV in turn, the others held, and reads the ring's sensitivity to each.
- noise_ring_bias.sp sums the bias nodes, each weighted by its sensitivity, through noiseless controlled sources, and .noise of each sum counts the nodes' correlation. Three entries of the budget come from the sums, each its own curve on the phase-noise plot:

| Entry | Sum |
|---|---|
| replica_bias | vbn and vbpb on the noiseless sink, with the select lines of the band's set bits following vbpb exactly |
| band_select | every bias node on the noiseless sink, less replica_bias: the lines' own noise and its correlation with vbn and vbpb |
| beta_bias_reference | every bias node on the replica fed by beta_bias, less the same on the noiseless sink |

A difference that falls below zero is held at zero. jitter_replica_bias_in_power_ps gives the former form's sum in power, for comparison, and is not in the total.

An ngspice `let` vector belongs to the plot of the analysis that made it, so the first form of the new run lost the reference's current at its second `op` and the bench failed on the missing figure. The current is now printed before the second `op`.

## Results

Model bench at tt, `signoff sim signoff/koulock.toml model --corner tt` (schematic, estimate):

| Jitter at 1 GHz, ps | before (842da0a, 794 CPU-s) | after (8096e96, 877 CPU-s) |
|---|---|---|
| in all | 7.93 | 7.45 |
| ring | 4.65 | 4.62 |
| replica_bias | 5.95 (vbn and vbpb in power) | 4.95 |
| band_select | not counted | 1.46 |
| beta_bias_reference | not counted | 1.23 |
| replica_bias in power, for comparison | | 5.86 |
| pump_narrow, pump_reference | 1.58, 0.93 | 1.57, 0.93 |
| loop filter | 0.88 | 0.88 |
| beta_bias through the loads, through the converter's delay | 0.69, 0.05 | 0.69, 0.04 |
| converter, PFD, reference side | 0.62, 0.59, 0.53 | 0.61, 0.59, 0.53 |
| prescaler, retimer, divider | 0.29 each | 0.28, 0.29, 0.29 |
| CPU time of the budget's runs, s | 157 | 184 |

| Ring's sensitivity, GHz/V (kick run, tt, band 5) | vbn | vbpb | sel0 | sel1 | sel2 |
|---|---|---|---|---|---|
| each node stepped, the others held | -5.59 | -1.263 | -0.412 | -0.0003 | -1.651 |

Band 5 sets bits 0 and 2, so vbpb with its two live lines moves the ring by -3.33 GHz/V, the former 3.3. vbn and vbpb move the ring the same way, and the replica's devices move them against each other, so the correlation takes the replica's share from 5.86 ps in power to 4.95 ps. The select lines add 1.46 ps and beta_bias through the reference 1.23 ps, near the design review's 1 and 1.5 ps. Every other source reads as before to 0.01 ps, except the ring (4.65 to 4.62) and the converter and beta_bias's delay, which move with the ring's operating point.

The reference from beta_bias reads 20.44 uA at tt. The budget's ring holds its bias at that replica's values, and at the calibration's lock voltage, taken with the ideal 20 uA of the ring_loads deck, it runs at 1010.1 MHz, 1 % above the loop's 1 GHz (1000.9 MHz before). At ss_hot and ff_cold (model bench on 8096e96, 821 and 969 CPU-s) the reference reads 21.54 and 20.78 uA and the budget's ring 1018.5 and 1014.9 MHz. The ring benches take their reference from beta_bias in another work item (design review, D2), which moves the lock voltage to match.

| Jitter at 1 GHz, ps (model bench on 8096e96, schematic, estimate) | ss_hot | ff_cold |
|---|---|---|
| in all | 6.75 | 7.70 |
| ring | 4.88 | 4.51 |
| replica_bias, correlated (in power) | 3.36 (3.80) | 5.68 (6.63) |
| band_select | 1.40 | 0.82 |
| beta_bias_reference | 0.50 | 1.49 |
