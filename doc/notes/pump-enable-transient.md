# The pumps' source half stayed off after enable

A disabled pump pulled its pfet mirror gate (pbias) to vdd and cut its copy branch. pump_wide's gate carries seven slices with about 6100 um of gate width at L = 2 um, and after enable only the 64 uA copy branch pulled it back. pump_narrow did the same while pumps_off was high. A pump_enable run at tt (code 47, vctl held at 0.8 V, 1.2 us between events, schematic netlists before the change) gave these currents 20 ns after each enable:

| Event | Half | Error from final, % |
|---|---|---|
| wide rises, pump_wide | source | 100 (still off after 200 ns) |
| wide rises, pump_wide | sink | 22.6 |
| pumps_off falls, pump_narrow | source | 100 |
| wide falls, pump_narrow | sink | 20.4 |

The bias line from pump_reference rose from 0.684 V to 0.711 V when pump_wide enabled and took 180 ns to come back within 1 mV, because the sink slices' drains had fallen to vss while disabled.

Disabling at the code switches with the gates kept biased was tried next, on the same deck with code 49. The slices' drains then float to the rails while disabled, and on enable each slice leaves triode and gives up gate charge that the weak copy branch must remove. Both halves of both pumps were 21 to 25 % off 20 ns after enable, and the bias line rose by 24 mV.

Each pump now keeps its mirrors biased and conducting while disabled. The enable acts on the steering alone: upb is a NAND of up and en, so while disabled both the sink and the source steer into the dummy node, where they cancel, and nothing switches into vctl. The pfet pull-up on pbias and the cut in the copy branch are gone. The pump bench's enable run at tt (loop's band 2, code 49, vctl 0.813 V, schematic) gives:

| Figure | Before (code 47, 0.8 V) | After (code 49, 0.813 V) |
|---|---|---|
| narrow_enable_error_pct | 100 | 2.1 |
| wide_enable_error_pct | 100 | 0.47 |
| bias_kick_mv | 27 | 0.92 |
| bias_recovery_ns (within 1 mV) | 180 | 0 |

The same runs at ss_hot (band 6, code 85) and ff_cold (band 0, code 25) give at most 2.5 % for either pump and a kick of at most 2.5 mV, back within 1 mV after 115 ns at ss_hot.

The cost is supply current in narrow lock, since pump_wide keeps its eight-fold current flowing through its dummy node. An operating point of both pumps with pump_reference at tt, code 49, narrow lock (schematic) drew 0.32 mA before and 1.27 mA after, about 1.7 mW more.
