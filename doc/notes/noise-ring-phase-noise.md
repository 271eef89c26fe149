# The ring's phase noise sets the jitter

The plan gave the ring 5 ps of the 7.7 ps jitter budget at 1 GHz. The noise budget's estimate puts the ring at 12.6 ps of 13.5 ps at tt, inside the specification's 15 ps but above the stretch row's 11 ps. The figures are estimates from the schematic, made by the noise bench (`python3 -m benches.noise --corner tt`) from .noise at bias points and the ring's impulse sensitivity from charge kicks. ngspice has no periodic noise analysis, so no run gives the ring's phase noise directly.

## What the runs show

| Figure (noise bench, schematic, estimate) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock vctl | 2, 0.807 V | 6, 0.855 V | 0, 0.801 V |
| q_max, capacitance times swing, fC | 20.6 | 20.9 | 24.4 |
| ISF rms and mean, normalised to q_max | 0.71, 0.11 | 0.61, 0.03 | 0.80, 0.16 |
| ISF rms weighted by the node's noise over the cycle | 0.75 | 0.64 | 0.83 |
| free-running L(f) at 1 MHz, dBc/Hz | -85.4 | -85.6 | -86.7 |
| jitter from the ring, 100 kHz to 15 MHz, ps | 12.6 | 12.8 | 10.7 |
| jitter from every source, ps | 13.5 | 13.8 | 11.4 |

At tt, ring_p swings 0.48 V peak to peak on a node capacitance of 42.8 fF (one stage and the next stage's inputs), and the white current noise into a ring node at the crossing is 2.9e-23 A^2/Hz.

Above the narrow loop's bandwidth of about 2 MHz the loop no longer suppresses the ring, so its noise from about 2 to 15 MHz carries most of the integral. The loop's peaking near fc adds to it.

## Cause

The ring node's charge swing is small: 0.48 V on about 43 fF. Phase noise falls as q_max squared. The mean of the ISF (0.11) also carries the devices' flicker noise below about 1 MHz.

## What would move it

A larger swing or a larger node capacitance at the same delay (a wider ring at more current), or a wider narrow loop, which the bandwidth window of 1.5 to 3.1 MHz bounds. These are choices for the ring's redesign. The estimate itself counts each of the six ring nodes with the noise and ISF of ring_p, which carries the converter and output buffer as extra load. The four inner nodes have less capacitance, so this form is more likely to understate the ring's share than to overstate it.
