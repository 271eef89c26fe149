# beta_bias noise moves the ring's frequency through its loads

ring_to_cmos and output_buffer hang on ring_p and ring_n, and beta_bias sets their tail currents. The ring's frequency follows that current, most likely through the loads' input capacitance, which no run here separates. A 1 uA step of the reference that biases both loads (20 to 21 uA) moved the ring from 990.0 to 988.1 MHz at tt, band 2, vctl 0.807 V (kick run of the noise bench, schematic). That is -1.9 MHz per uA, against |Kvco| of 0.93 GHz per volt.

The noise of beta_bias's converter output therefore acts as noise on vctl, and the loop suppresses it only inside its bandwidth. The noise budget counts it as its own source:

| Figure (noise bench, schematic, estimate) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring frequency per uA of load bias, MHz | -1.9 | -0.8 | -1.5 |
| jitter from beta_bias through the loads, ps | 3.37 | 1.51 | 2.58 |
| jitter from beta_bias through the converter's delay, ps | 0.05 | 0.001 | 0.06 |

The estimate takes the noise current of beta_bias's converter output and applies it to both loads at once, as the step did. The core of the beta multiplier is common to both outputs, while each output device's own noise is not, so this form can overstate the share by up to a factor of two in power.

The plan had no entry for this path. A bias for the converters with less noise, or a filter on their bias lines, or loads whose input capacitance depends less on their current, would reduce it. These are choices for the converters' redesign.
