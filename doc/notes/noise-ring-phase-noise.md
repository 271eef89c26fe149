# The ring's phase noise sets the jitter

The plan gave the ring 5 ps of the 7.7 ps jitter budget at 1 GHz. The noise budget's estimate puts the ring at 12.4 ps of 13.4 ps at tt, inside the specification's 15 ps but above the stretch row's 11 ps. The figures are estimates from the schematic of today's ring, made by the noise bench (`python3 -m benches.noise --corner tt --symmetry` on commit 72132e2) from .noise at bias points and the ring's impulse sensitivity from charge kicks. ngspice has no periodic noise analysis, so no run gives the ring's phase noise directly. The ring's delay cell and replica bias are being redesigned, so these figures will be made again on the new ring.

## Method

Each of the six ring nodes counts with its own impulse sensitivity function (ISF) and its own noise current:

    L(f) = sum over nodes of (<Gamma^2 S_white> + <Gamma sqrt(S_flicker(f))>^2) / (8 pi^2 f^2 q_max^2)

with < > the mean over the cycle, and S the node's noise current at each point of the cycle.

| Step | Run |
|---|---|
| ISF | one transient of the ring with its top loads, 24 kicks of 0.5 fC on each of ring_p (outp), stage1p and stage2p, taking turns nine cycles apart. Each kick's phase shift comes from the rising edges before it and after four edges of settling, and an edge during a kick is left out |
| noise current | .noise into the node with its driving stage held at the ring's own voltages, at 16 points of the cycle |
| q_max | the node's capacitance at 1 GHz at the crossing level, with the next stage's inputs and, for ring_p, ring_to_cmos and output_buffer, times the node's swing |
| the other node of each stage | outn, stage1n and stage2n count as outp, stage1p and stage2p half a cycle on |

The symmetry run kicks outn, stage1n and stage2n in the same schedule. After a shift of 180 degrees, found by the best match over the cycle, each of their ISFs differs from its stage's kicked node by 3.3, 2.2 and 2.8 % of its rms, and the rms differ by 0.2 % at most.

## What the runs show

| Figure (noise bench, schematic, tt, estimate) | ring outputs | stage 1 | stage 2 |
|---|---|---|---|
| node capacitance, fF | 52.7 | 42.8 | 42.8 |
| swing, V peak to peak | 0.481 | 0.573 | 0.602 |
| q_max, fC | 25.3 | 24.5 | 25.8 |
| ISF rms and mean, normalised to q_max | 0.868, 0.139 | 0.865, 0.115 | 0.844, 0.109 |
| ISF rms over q_max, per fC | 0.0343 | 0.0352 | 0.0327 |
| ISF rms weighted by the node's noise over the cycle | 0.920 | 0.903 | 0.888 |
| jitter from the stage's two nodes, 100 kHz to 15 MHz, ps | 7.26 | 7.35 | 6.88 |

| Figure (noise bench, schematic, tt, estimate) | each node its own | every node as ring_p |
|---|---|---|
| band, lock vctl | 2, 0.807 V | 2, 0.807 V |
| free-running L(f) at 1 MHz, dBc/Hz | -85.5 | -85.4 |
| jitter from the ring, ps | 12.41 | 12.57 |
| jitter from every source, ps | 13.39 | 13.52 |

The second column is the former method's, which counted each of the six nodes with ring_p's ISF and noise, from the same command on the schematic of commit 9dd0bd5. Per unit of charge a node of stage 1 is 0.24 dB more sensitive than ring_p and one of stage 2 is 0.40 dB less. The former method's ring figure was 1.3 % above this one. ss_hot and ff_cold were not run with this method: the former method gave the ring 12.8 and 10.7 ps there, and every source 13.8 and 11.4 ps.

Above the narrow loop's bandwidth of about 2 MHz the loop no longer suppresses the ring, so its noise from about 2 to 15 MHz carries most of the integral. The loop's peaking near fc adds to it.

## Cause

The ring node's charge swing is small: 0.48 to 0.60 V on 43 to 53 fF. Phase noise falls as q_max squared. The mean of the ISF (0.11 to 0.14) also carries the devices' flicker noise below about 1 MHz.

## What would move it

A larger swing or a larger node capacitance at the same delay (a wider ring at more current), or a wider narrow loop, which the bandwidth window of 1.5 to 3.1 MHz bounds. These are choices for the ring's redesign.
