# pump_narrow's dummy node follows vctl

pump_narrow steers each half's current between vctl and a dummy node vx. vx sat on a divider of two res_high_po near mid-supply, 0.88 V at tt, while the loop locks vctl at 0.80 to 1.19 V. The sink's node ns and the source's node ps rest one switch drop from vx while the current flows into the dummy, and one switch drop from vctl while it flows into vctl. Each pulse therefore moved ns and ps by vx less vctl, and that charge went into vctl at turn-on and back into vx at turn-off. This is the excess of the first correction (doc/notes/loop-first-correction-charge.md) and the net charge at zero phase error (doc/notes/step-static-phase-channel-0.md).

## Fix

vx is now driven by a unity-gain follower from vctl, and CX stays on vx to absorb the steered pulses.

| Device | Type | W/L, um | Role |
|---|---|---|---|
| FT | nfet_01v8 | 20/2, 10 fingers | tail, ten copies of the sink unit, 20 uA at tt |
| FA, FB | nfet_01v8_lvt | 8/0.5, 2 fingers | input pair, FA from vctl, FB from vx |
| FC, FD | pfet_01v8_lvt | 8/1, 2 fingers | mirror load, FD drives vx |

The follower sources or sinks up to its 20 uA tail, enough for the halves' mismatch (2.1 to 2.5 % of Icp in the pump bench). A first load of pfet_01v8 needed a 1.35 V gate drive at ff_cold, which left FA in triode and vx 40 mV below vctl. The lvt load keeps both inputs saturated. pump_narrow draws 22 uA less than with the divider in the zero-error run at tt below (0.228 against 0.250 mA from vdd, with pump_reference), and the loop bench's power at tt went from 6.93 to 6.89 mW.

With vx at vctl a second error remained. The source half's current reached vctl for about 70 ps less than dn's width at tt, while the sink half's current fell short of up's width by about 35 ps. So at zero phase error the source lost to the sink. The two pull-ups of the NAND that drives the dn switch's gate (DGPA, DGPB) are now half width. The dn switch PDN therefore turns off later, and the source half now falls short by the same 37 ps as the sink half at tt.

## Figures

These come from a deck outside the project that drives pump_narrow (schematic netlist) from the narrow PFD, with pump_reference and vctl held by a source through a zero-volt probe. The first-correction rows use the loop's pulses (fb ahead of ref by 171 ps at tt, 167 ps at ss_hot and 193 ps at ff_cold). The zero-error rows use equal ref and fb. Each figure comes from the third reference cycle.

| Case | Corner, code, vctl | Divider | Follower alone | Follower and half-width pull-ups |
|---|---|---|---|---|
| first correction, charge over code x 2 uA x (dn less up) | tt, 49, 0.81 V | 1.29 | 0.80 | 0.99 |
| first correction, same ratio | ss_hot, 85, 0.80 V | 0.79 | 0.66 | 0.87 |
| first correction, same ratio | ff_cold, 25, 0.80 V | 2.57 | | 1.18 |
| net current at zero phase error, nA | tt, 24, 0.97 V | -202 | -38 | 17.8 |
| net current at zero phase error, nA | ss_hot, 23, 0.82 V | 13.9 | | 3.4 |
| net current at zero phase error, nA | ff_cold, 25, 1.19 V | -644 | -7.7 | 48.4 |
| vx at rest less vctl, mV | tt, 24, 0.97 V | -75 | -1.4 | -1.4 |

The asked charge takes the unit as 2 uA. pump_reference makes the unit a fixed fraction of vdd over R, so the unit itself moves with the corner. In these runs the dummy branch carried 97.1 uA at code 49 at tt, 133 uA at code 85 at ss_hot and 62.4 uA at code 25 at ff_cold. A pump that delivers exactly Icp times dn less up therefore reads 0.99, 0.78 and 1.25 on this ratio.

The follower holds vx only while vctl stays above about 0.6 V. At 0.5 V (ss_hot) the tail leaves saturation and vx rests 29 mV above vctl. The loop's lock points lie between 0.80 and 1.19 V.

## Pump bench after the change

`signoff sim signoff/koulock.toml pump --corner NAME` on the schematic netlists, every pump row met:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump null at the loop's band and code, ps (before) | -7.1 (14.6) | 4.0 (-64.3) | -21.9 (107.0) |
| reference spur, dBc (before) | -60.3 (-54.9) | -59.7 (-51.5) | -45.2 (-64.1) |
| up and down mismatch, % | 2.13 | 2.54 | 2.67 |
| pump_narrow's worse half 20 ns after enable, % off | 0.91 | 1.36 | 4.01 |
| bias line kick when pump_wide enables, mV | 1.63 | 3.16 | 0.67 |
| bias line back within 1 mV, ns | 65 | 154 | 0 |
| pump_wide dummy node excursion, mV | 181 | 165 | 188 |
| CPU time, s | 617 | 625 | 738 |

The bias line's kick when pump_wide enables grew from 0.92 to 1.63 mV at tt and from 2.51 to 3.16 mV at ss_hot, since the follower's tail adds gate area to the line. No row judges it.

The reference spur at ff_cold rose from -64.1 to -45.2 dBc (ripple 196 uV), still inside the specification's -35 dBc. The bench's final lock run at the fitted null still drifted by 30.4 uV a cycle (residual_drift_uv), about 1.6 fC a cycle into the filter. In that run vctl steps by 660 uV at each pulse and relaxes with a time constant of about 10 ns, and a train of such steps has a fundamental of about 190 uV, which matches the ripple. The six trials' drifts (14.6, 7.4, -26.8, -55.5, -76.6 and -109.3 uV a cycle from -40 to 60 ps) fall by about 25 uV for each 20 ps and scatter by some 10 to 20 uV about their line, so the fitted null can miss the true one by about 15 ps. The spur at ff_cold is then set by how closely the bench finds the null, more than by the pump. This reading comes from the waveforms of that run. No run at the true null was made.
