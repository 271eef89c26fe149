# delay_line: the line slows for five periods after it starts from rest

A mismatch sample of the dll bench was first meant to start at the control where the line spans one period and to settle within about two periods. The control came from two runs with the control forced, each timing the first reference edge through the line from its operating point. The line does not keep that delay once the reference runs, and the loop takes 14 to 16 periods to come to rest after it.

## What was seen

All runs are on the schematic, with the top's reference side (benches/decks/reference_side.sp). Samples use signoff's header for that sample number (seeded kit mismatch).

With the control forced to 0.407 V at tt, without mismatch, the delay from each reference edge to tap16 was:

| Reference edge | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| Line delay, ns | 32.03 | 32.25 | 32.63 | 32.84 | 32.91 |
| Mean of pbias over the period, mV | 554.7 | 556.9 | 558.8 | 560.0 | 560.4 |

pbias sits at 560.9 mV at the operating point. The first reference edge pulls it down by 5 mV within 1 ns, and so does each later edge into stage 0. From the third period on pbias swings by about 5 mV within each period about a mean near its operating point, but it takes four to five periods to get there, and the line slows by 0.9 ns meanwhile, about 13 mV of control. The node carries the gates of the sixteen starving pfets, about 5 pF, and the recovery looks like a pole near 50 ns, twice the 25 ns that the pump's design expected. The section on the cause below shows where it comes from.

Sample 1 at tt, free from the control for one period at the operating point (0.401 V), followed that slowing. The loop drove the control down by 14 mV to 388.5 mV by the eighth period and then crept back by 0.1 to 0.4 mV a period. Its control moved by less than 0.5 mV over four periods only from about the tenth period on, and the worst spacing of a period moved between 62 and 133 ps on the way. The same sample held at 387.9 mV for four periods, the control that a held estimate gave for its settled line, and then released, took as long: the bias still slowed when the loop took over, and the control crept for another nine periods.

Sample 1 at ss_hot, run free for 14 periods before its 4 measured ones, gave an edge error of 155.0 ps with the control moving 0.26 mV over the measured periods. Run for 26 periods before them it gave 156.2 ps with 0.07 mV. In the long run the worst spacing of each period lay between 138 and 157 ps from the sixteenth period on.

## What it means

A line started from rest, whatever its control, is in lock only once its bias has settled and the loop has crept after it. The dll bench's mismatch samples therefore settle for 16 periods before they measure 4, where about 10 in all were planned, and fail unless the control has moved by less than 0.5 mV over the measured periods. A sample simulates 640 ns at the tight truncation tolerance and two estimates of 48 ns, against 882 ns for the lock from minimum delay that it replaces, and took 220 to 370 CPU-s under this session's load against about 380.

Any run of the top that starts the line from its operating point sees the same slowing.

## Cause

All runs below are forced-control or free runs of the reference side at tt without mismatch (schematic, ngspice's default truncation tolerance for the forced runs, the bench's trtol = 1 for the free runs). Where dll_pump differs from the cell, the run used a copy of its netlist with the devices named.

The bias does not slow by itself. At the operating point (control forced to 0.407 V, reference held low) pbias looks into 2.8 kOhm with a pole at 18 ns (an ac run of the same deck), and nbias into the 0.24 mS of MNBD. What moves them is the line. In the forced run pbias steps down by about 6 mV within 1 ns at each stage's edge, and nbias up by about 5 mV, once a stage in the first half period and every 2 ns afterwards, and both ramp back between the steps. The timing fits the starving fets, which sit in triode at no current while their output rests at a rail and leave it at once when the dump fet turns on. They return to triode gradually as the next output finishes its ramp. Node probes of a single stage were not run. For the first half period only the rising edge is in the line, and pbias sits 6 mV low and nbias 3 mV high on average. From then on both edges travel and their kicks cancel on average, so pbias returns to its operating point, but through the cascade of nbias and pbias, which together recover over some 30 to 50 ns.

| dll_pump in the forced run at 0.407 V, tt | Delay of reference edge 0, 1, 2, 3, 4 to tap16, ns | CPU time |
|---|---|---|
| the cell | 31.96, 32.17, 32.56, 32.80, 32.86 | 56 s |
| pbias gates driven by an ideal unity buffer of the diode | 32.43, 32.38, 32.66, 32.75, 32.86 | 68 s |
| nbias gates driven by an ideal unity buffer of the diode | 32.39, 32.35, 32.75, 32.82, 32.94 | 66 s |
| both driven by ideal buffers | 32.94, 32.43, 32.79, 32.94, 32.88 | 69 s |
| bias_line held by an ideal source | 31.98, 32.45, 32.82, 32.83, 32.93 | 65 s |
| MPV, MPMIN, MNBD, MNBM and MPBD four times as wide (four times the bias current) | 32.88, 33.24, 33.21, 33.19, 33.17 | 64 s |

The dip at edge 1 with ideal buffers follows a dip of bias_line by 12 mV that starts within 1 ns of the first tap16 edge, where this forced run's detector arms, and lasts about 15 ns. It shows with the cell and with ideal buffers, not with four times the bias current. Its cause was not traced.

The slowing scales with the bias nodes' impedance. Four times the bias current at the cell's lengths leaves the first edge 0.3 ns short of the line's settled delay, and a tail of 70 ps over three periods. With the same four times the current and the bias diodes and MNBM at L = 1 um, the line reaches its settled delay after one period, and the first edge is still short by 0.3 to 0.5 ns. Eight times the current halves that again.

## The loop's own speed

A free run settles only as fast as the loop. With 30 uA into the 5 pF control the loop corrects about 3.7 mV a period for each nanosecond of tap16 error (read from the free runs below), about 0.3 of the error a period, so a start error decays with a time constant near three periods. The detector's preset also kicks the control at the start: it holds early from t = 0 until ref_clk rises 0.16 ns later, about 0.9 mV at 30 uA.

Free runs of the bench's sample flow at tt without mismatch (two estimates and the free run, trtol = 1). Settled means the control moved less than 0.5 mV over the four periods ending there. CPU times were taken with three of these runs side by side, except the cell's, which ran alone, and with other benches' runs on the machine at times.

| dll_pump in the free run | Start control, settled control, mV | First period whose window of four is settled | CPU time |
|---|---|---|---|
| the cell | 407.7, 394.8 | 15 | 350 s for 20 periods |
| both bias nodes driven by ideal buffers | 395.3, 395.2 | 7 | 286 s for 12 periods |
| the same with 60 uA pumps | 392.7, 395.1 | 5 | 231 s for 10 periods |
| four times the bias current, diodes at L = 1 um | 379.0, 372.7 | 12 | 301 s for 12 periods |
| eight times the bias current, diodes at L = 1 um | 376.5, 373.5 | 12 | 304 s for 12 periods |
| eight times the bias current, 60 uA pumps | 375.7, 373.3 | 9 | 229 s for 10 periods |
| the cell's bias, 60 uA pumps | 407.9, about 396 | after 10, rings by 7 mV | 284 s for 10 periods |

A faster pump settles a stiff bias sooner, but with the cell's bias it rings, because the line follows the control half a period late. It also doubles the control's movement from period to period. At ff_cold, with four times the bias current and 60 uA pumps, the control still moved by 0.85 mV over periods 6 to 10 (one free run, 350 s), where the 0.5 mV judge was set from the control's jitter at 30 uA.

Timing the second edge of each estimate (estimates of 2.5 periods with the detector preset) with four times the bias current and 30 uA pumps brought the start within 0.6 mV of the settled control at tt and 0.9 mV at ss_hot, but 10 mV above it at ff_cold. The free runs still started fast and then slowed, and settled at period 11 at tt and ff_cold and 12 at ss_hot (three free runs of 12 periods, 279 to 381 s each with the estimates).

## Capacitance on the bias nodes

Ideal capacitors of 40 pF from pbias to vdd and 20 pF from nbias to vss, on top of four times the bias current with the bias diodes at L = 1 um, cut the first edge's error at 0.407 V to 75 ps, and to 30 ps with eight times the current (forced runs at tt, 52 CPU-s each). Without the extra current the same capacitors left 200 ps that recovered over more than four periods. The nodes then recover more slowly. With four times the current and diode widths that put the lock near 0.41 V (MNBD 12/1 um, MNBM 12.8/1 um, MPBD 100/1 um), the delay at 0.42 V rose from 32.40 to 32.76 ns over five periods. Free runs of the sample flow with that bias settled at period 10 at tt with 20 and 10 pF and at period 11 with 40 and 20 pF, with the start 3.5 mV above the settled control. At ff_cold the control still rose by 1.2 mV over periods 7 to 12 (236 to 296 CPU-s for 12 periods with the estimates). 60 pF of gate capacitance would take about 7000 um2.

## Charge-compensating twins in the stage

A copy of dll_stage's netlist gave each starving fet a twin: a minimum inverter from the fet's drain drives a MOS capacitor on the same bias (pfet 13/1 um on pbias, nfet 4.4/1 um on nbias), which takes up charge when the starving fet leaves triode and gives it back when it returns. The extra inverter load slowed the line by about 4 ns at 0.407 V, so dll_pump's MNBD was narrowed to 14.3 um to bring the lock back near 0.40 V. In a forced run at 0.34 V (tt, 54 CPU-s, without the MNBD change) the delays of edges 0 to 5 were 30.48, 30.57, 30.57, 30.63, 30.58 and 30.57 ns, so the first edge came within 0.1 ns of the settled line with no extra bias current. The free runs of the sample flow did not settle sooner, though. pbias rose by 8 mV over the first five periods at tt while the control climbed 8 mV from its start, and the window of four periods settled at period 12 at tt and later than period 12 at ss_hot and ff_cold (323 to 451 CPU-s for 12 periods with the estimates). The twins were sized at one control only, and why pbias moves with them in the free run was not traced.

## What a shorter sample needs

A free run period at trtol = 1 took 15.6 CPU-s at tt alone and 19 to 23 CPU-s with three runs side by side, and the two estimates about 37 s. A sample of 150 CPU-s therefore leaves about two periods to settle before the four measured. That needs a start within some 30 ps of the settled line, no displacement of the bias in the first half period, and no kick from the detector's preset. Only the ideal buffers came near it. The dll_pump cell and the bench are unchanged. The candidates are a buffer for nbias and pbias with an output impedance well under 1 kOhm over the first 16 ns (four times the diode current gives 700 Ohm), and a stage whose starving fets do not fall into triode once an output reaches its rail, which removes the kicks at their source.

## The estimate runs' detector

In the two forced estimate runs the detector is not preset and starts from the state that ngspice finds for its latches. With the load cells now capacitors the disturbance on bias_line is about 0.4 mV, not 12 mV. A preset moves the first-edge delay by up to 179 ps and the start control by -1.37 to +4.54 mV, and 19 of the 48 samples by 2 ps or more, so it is not in the bench (pending row dll_estimate_pulse, doc/notes/dll-sample-settling.md).
