# koulock design

koulock multiplies a 31.25 MHz reference by N = 16, 24 or 32 to give 500, 750 or 1000 MHz on SKY130 at 1.8 V. Two loops share one ring oscillator and one filter. A wide loop of about 20 MHz compares the prescaler output with a 250 MHz clock that a delay-locked loop builds from the reference, so acquisition after a channel change takes about a microsecond. Once the wide loop is close, the lock indicator hands the oscillator to a narrow loop of about 2 MHz at the reference, which sets the jitter. Both loops compare edges that passed through copies of the same flop, so they null at the same oscillator phase and the handover does not disturb the phase.

This document follows the blocks as they are built. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. The ring oscillator core with its replica bias is drawn (Ring layout, below), and every bench that holds it simulates its extraction. The other blocks are schematics (xschem netlists with junction areas and estimated wire loads). The bandwidth, margin and jitter come from the loop model fitted to runs of that mix. Sections written before the ring was drawn keep their schematic figures, each with its run.

## Hierarchy

| Level | File | Contents |
|---|---|---|
| koulock | spice/koulock.spice | every block below, wired as in the block diagram of the README |
| ring_oscillator | spice/ring_oscillator.spice, drawn by layout/ring_oscillator.tcl | three delay_cell and replica_bias |
| delay_line | spice/delay_line.spice | eight dll_stage, dll_detector and dll_pump |
| leaf cells | cells/NAME.sch and NAME.sym | one xschem schematic per block, netlisted by make into build/netlist |

## Top-level ports

| Port | Direction | Meaning |
|---|---|---|
| ref_in | in | 31.25 MHz reference |
| band0, band1, band2 | in | ring band, 0 slowest |
| psel0, psel1 | in | prescaler ratio P - 2 |
| code0 to code6 | in | pump code, Icp1 = code x 2 uA |
| align | in | divider8 reloads while align and wide are both high |
| dll_hold | in | delay line held at minimum delay |
| force_wide | in | presets the lock indicator to wide |
| pumps_off | in | both pumps off, for band search and gain counts |
| preset0, preset1 | in | vctl preset: off, 0.42, 0.50 or 0.58 of vdd |
| clk_out | out | synthesizer output, into 100 fF |
| ref_clk | out | buffered reference, clocks the logic |
| mon_clk | out | prescaler output divided by 4, for the frequency monitor |
| wide | out | lock indicator, high in acquisition |
| vdd, vss | supply | 1.8 V +-5 % |

The control logic (below) drives these inputs. In the loop and step benches they are held by sources at the values that the sequencer stores for the channel, from benches/calibration.py.

## Oscillator

The ring is three differential delay_cell stages with nfet_01v8_lvt pairs (W 76 um, L 0.3 um) and pfet_01v8_lvt loads. Each side's load is a small diode (W 1.2 um), a fixed slice of 2.8 units and band slices of 1, 2 and 4 units (a unit is W 2.35 um, L 0.5 um), switched at their gates between vbpb and vdd and never in series with the signal. replica_bias makes vbpb from a diode that carries two currents: a fixed part of eight times a filtered 20 uA reference of beta_bias (167 uA at tt), and a tuned part from a pfet at vctl with a source resistor (RDEG, W 1.41 um, L 1 um), which falls as vctl rises. So vctl scales every slice of every band by the same share, and every band spans the same ratio over the window. A quarter-size replica of one side and an amplifier set the tails so that the replica's low level sits at 0.45 vdd whatever vctl is. The amplifier drives the replica's tail directly and the delay cells' tails through RZERO (about 0.4 kOhm), which gives the replica loop a zero with the tails' gate capacitance (doc/notes/replica-loop-phase-margin.md). The reference passes 200 kOhm and a 3.4 pF MIM capacitor (a pole near 230 kHz), and its copy the same again at the gate of the fixed part's mirror, whose devices are degenerated, as are the tuned part's, so neither the bias's noise nor the copies' own reaches the ring above a few hundred kHz. The noise at vbpb sets the bias's share of the jitter, since the ring moves 3.3 GHz per volt of vbpb (doc/notes/ring-narrow-bands.md). The ring's wiring comes from its extraction (Ring layout, below), and the schematics carry no wire estimate, which LVS would refuse. doc/notes/ring-narrow-bands.md has the design and the failures on the way.

ring_to_cmos is an lvt nfet pair with triode loads (320 uA tail), inverters with a high trip point and a cross-coupled pair. output_buffer has its own converter and an inverter chain into 100 fF.

| Figure (osc bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest frequency (band 0, window top), MHz | 248.5 | 242.6 | 269.3 |
| highest frequency (band 7, window bottom), MHz | 1466.8 | 1124.5 | 1927.3 |
| band 7 at vctl 0 V, MHz | 1625.4 | 1234.0 | 2111.3 |
| smallest band overlap, % | 54.4 | 23.6 | 89.5 |
| smallest step between consecutive bands at the window's centre, % | 9.36 | 9.23 | 9.39 |
| \|Kvco\|/f over every band, 1/V | 0.607 to 1.496 | 0.513 to 1.085 | 0.603 to 1.885 |
| channels with a band inside the window | 3 | 3 | 3 |
| channel 2 band and pump code (calibration) | 6, 45 | 7, 62 | 4, 35 |
| channel 2 predicted lock voltage, V | 0.852 | 0.665 | 0.893 |
| channel 2 secant \|Kvco\|/f between the low and high taps, 1/V | 0.969 | 0.751 | 1.195 |
| ring current at the channel 2 lock point, mA | 2.12 | 2.35 | 2.21 |
| ring power at the channel 2 lock point, mW | 3.82 | 4.01 | 4.17 |
| control path time constant, ns | 1.14 | 1.35 | 0.80 |
| control path immediate share | -0.86 | -0.95 | -0.90 |
| replica loop phase margin, smallest over every band end, deg | 74.2 | 63.3 | 87.0 |
| replica loop crossover over every band end, MHz | 108 to 275 | 80 to 185 | 157 to 413 |
| converter duty over every window point, % | 47.5 to 50.3 | 45.9 to 49.4 | 51.0 to 52.4 |
| prescaler divides at the ring's top frequency | yes | yes | yes |
| every band divides at vctl = 0 V | yes | yes | yes |
| osc bench CPU time, s | 346 | 317 | 387 |

These come from `signoff sim signoff/koulock.toml osc --corner NAME` on the schematic of commit 93b35d8: the ring with its reference from beta_bias, the fixed part at eight times the reference and RZERO (the rows of that configuration without its crossing rows, run two at a time). The ring power is the ring's supply current at the lock point times vdd. The band and pump code follow the logic's calibration rule on the monitor's counts (below). The sweep reads each point from 8 to 44 ns after the kick (4 to 16 ns before), because band 0 at vctl 0 V runs near 430 MHz at ss_hot and its prescaler output needs three edges in the record. The tuning curves at tt in doc/plots/tuning_tt.png are from a run of benches.plot_tuning on the schematic of c898665, after the 10 % resize.

The ring's reference comes from a beta_bias instance in every ring bench (the ring_loads deck), as in the top, and so do the converters' references. The line's and the indicator's outputs of that instance go to vdd, since their drains reach no other output. Before this change the benches fed an ideal 20 uA through a kit mirror, where beta_bias gives 20.4, 21.5 and 20.8 uA at the three corners and 13.9 to 31.7 uA at the crossings. With beta_bias the fixed part at twelve times the reference left bands 0 and 1 0.57 % of overlap at ss, 1.71 V, 125 C with low passives (doc/notes/ring-bands-overlap-with-beta-bias.md). At eight times, the tuned part is a larger share of the slice bias, every band spans more, and RDEG at twice its width (about 0.5 kOhm) keeps the ring's top at ss_hot. MNFIX and its reference MND are twice as wide and their resistors a quarter shorter, so MNFIX stays in saturation over the window at ss_hot (doc/notes/replica-fixed-part-headroom.md). The slices of delay_cell are unchanged.

Before and after this change, same bench and command:

| Figure (osc bench, schematic) | before, tt / ss_hot / ff_cold | after, tt / ss_hot / ff_cold |
|---|---|---|
| lowest frequency, MHz | 321.0 / 281.0 / 353.5 | 248.5 / 242.6 / 269.3 |
| highest frequency, MHz | 1475.5 / 1116.9 / 1896.9 | 1466.8 / 1124.5 / 1927.3 |
| band 7 at vctl 0 V, MHz | 1626.5 / 1215.1 / 2084.9 | 1625.4 / 1234.0 / 2111.3 |
| smallest band overlap, % | 21.3 / 6.5 / 41.5 | 54.4 / 23.6 / 89.5 |
| \|Kvco\|/f, 1/V | 0.475 to 0.820 / 0.393 to 0.663 / 0.504 to 1.046 | 0.607 to 1.496 / 0.513 to 1.085 / 0.603 to 1.885 |
| channel 2 band, code, lock voltage | 5, 71, 0.836 V / 7, 94, 0.711 V / 3, 53, 0.808 V | 6, 45, 0.852 V / 7, 62, 0.665 V / 4, 35, 0.893 V |
| channel 2 secant \|Kvco\|/f, 1/V | 0.619 / 0.496 / 0.792 | 0.969 / 0.751 / 1.195 |
| ring power at the lock point, mW | 3.88 / 3.92 / 4.28 | 3.82 / 4.01 / 4.17 |
| control path, ns and immediate share | 1.51, -0.48 / 1.74, -0.69 / 1.23, -0.19 | 1.14, -0.86 / 1.35, -0.95 / 0.80, -0.90 |
| replica loop phase margin, deg | 33.3 / 30.8 / 35.6 | 74.2 / 63.3 / 87.0 |
| osc bench CPU time, s | 315 / 281 / 312 | 346 / 317 / 387 |

The before column is commit 842da0a with the ideal reference. Its replica margins come from the osc bench's loop probe run on that commit's cells with the ring_loads deck of this change (combined injection, every band end), since the bench did not measure them then. The control path's doublet costs about the same phase at the wide loop's 19 MHz as before: 14.4, 17.9 and 10.4 degrees at tt, ss_hot and ff_cold against 15.1, 19.9 and 10.0 (arithmetic from the fitted figures). The lock point moves to another band or voltage at every corner and the secant gain rises by about half, which the pump code takes up, so the parameter sets, the logic's stored codes and the band ends below must be made again from this ring.

### Replica loop

The amplifier of replica_bias holds the replica's low level by driving vbn. Its loop gain is measured in the osc bench on the bench's own copy of replica_bias, broken at the replica tail's gate, with a voltage and a current injection combined (Middlebrook), from 10 kHz to 10 GHz at both window ends of every band. The schematic carries no probe. The loop had 30.8 to 48.3 degrees with a crossover of 77 to 262 MHz over the three corners, because the replica node's pole (about 80 MHz) lies below the crossover. RZERO between the amplifier's output and the delay cells' tail gates makes a zero with their gate capacitance while the replica's own tail stays on the amplifier's output. osc_replica_margin holds the smallest margin at 50 degrees or more at every corner (doc/notes/replica-loop-phase-margin.md).

### Crossings

`make osc-crossings` runs the osc bench outside signoff at the crossings of the specification's ranges, one after another, into build/crossings/. slow_cold (ss, 1.71 V, -40 C, high passives) and fast_hot (ff, 1.71 V, 125 C, low passives) are ss_hot at -40 C and ff_cold at 125 C and 1.71 V, so signoff/koulock.toml also holds the overlap and the replica margin there as rows with `at`. The passives' crossings take each process with the other's resistors and capacitors, which a row's `at` can't set.

| Figure (osc bench, schematic, `make osc-crossings` of commit 0478e38's ring) | slow_cold | fast_hot | ss, 1.71 V, 125 C, low passives | ff, 1.89 V, -40 C, high passives |
|---|---|---|---|---|
| lowest frequency (band 0, window top), MHz | 135.7 | 386.8 | 303.2 | 206.8 |
| highest frequency (band 7, window bottom), MHz | 1221.4 | 1445.6 | 1267.6 | 1659.7 |
| smallest band overlap, % | 100.3 | 9.32 | 14.8 | 106.8 |
| smallest step between consecutive bands at the window's centre, % | 10.17 | 8.53 | 8.97 | 9.82 |
| \|Kvco\|/f over every band, 1/V | 1.158 to 1.974 | 0.319 to 0.812 | 0.454 to 0.859 | 0.610 to 2.263 |
| replica loop phase margin, smallest, deg | 65.1 | 75.9 | 58.7 | 92.1 |
| replica loop crossover, MHz | 77 to 206 | 104 to 223 | 86 to 185 | 161 to 421 |
| band 7 at vctl 0 V, MHz | 1510.0 | 1549.2 | not converted | not converted |
| prescaler divides at the ring's top frequency | yes | yes | no | no |
| every band divides at vctl = 0 V | yes | yes | no: band 7 up to 0.45 V | no: bands 4 to 7 up to 0.45 V |
| channel 2 band, code and predicted lock, V | 7, 32, 0.611 | 4, 78, 0.687 | not reached | not reached |
| ring current and power at the channel 2 lock point | 1.64 mA, 2.81 mW | 2.82 mA, 4.81 mW | not reached | not reached |
| control path, ns and immediate share | 1.14, -0.84 | 1.90, 0.00 | not reached | not reached |
| converter duty over every window point, % | 47.4 to 50.6 | 45.3 to 49.0 | not reached | not reached |
| osc bench CPU time, s | 329 | 356 | 735 for both, with their replica loops | |

The four crossing rows of signoff/koulock.toml, run by `signoff sim` from a configuration of those rows alone on the same schematic, read the same overlap and margins at slow_cold and fast_hot to the last digit (100.309 and 9.317 %, 65.13 and 75.89 deg).

The runs at the passives' crossings stopped where ring_to_cmos, biased by beta_bias, lost its swing at the top bands (doc/notes/ring-converter-at-high-reference.md). Their frequencies, overlap, steps and gains come from the sweep at the window's ends and middle that they ran before that step, and their margins from their replica loop runs. Against the rows' limits: the overlap holds at every crossing, the replica margin at every crossing, |Kvco|/f falls below 0.35 per volt at fast_hot (0.319) and rises above 2.2 at ff, -40 C with high passives (2.263), and the converter fails the prescaler and ground checks at both passives' crossings.
Each band spans 1.80 to 2.07 to 1 over the window at tt (1.51 to 1.63 at ss_hot, 2.15 to 2.54 at ff_cold), wider than the 1.5 to 1.6 that the plan asks, since the tuned part is now a larger share of the slice bias. The bands step 9 to 31 % apart at the window's centre (linear slices, a step of one unit on 2.8 to 9.8 units). At the same band and vctl the ring runs about 1.7 times faster at ff_cold than at ss_hot, because its nodes swing about 0.5 V and the slices work in triode, so the delay follows the devices' mobility. The margins left for the drawn ring's slowdown are the highest frequency at ss_hot (12.4 % above 1000 MHz), the lowest at ff_cold (46 % below 500 MHz) and band 7 at vctl 0 V at ff_cold (16 % below the prescaler's 2.5 GHz in the dividers bench).

| Band ends over the window, MHz (osc bench sweep of the runs above, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 | 515 to 249 | 396 to 243 | 683 to 269 |
| band 1 | 670 to 333 | 514 to 321 | 888 to 361 |
| band 2 | 818 to 418 | 626 to 397 | 1083 to 452 |
| band 3 | 959 to 501 | 734 to 471 | 1267 to 543 |
| band 4 | 1094 to 582 | 838 to 542 | 1443 to 634 |
| band 5 | 1223 to 661 | 937 to 612 | 1612 to 723 |
| band 6 | 1348 to 738 | 1032 to 680 | 1773 to 811 |
| band 7 | 1467 to 814 | 1124 to 745 | 1927 to 896 |

Against the first ring (the osc bench's figures in the rehearsal of 5e1cbaa):

| Figure (osc bench, schematic) | first ring, tt / ss_hot / ff_cold | this ring, tt / ss_hot / ff_cold |
|---|---|---|
| span of one band over the window | 3.3 (band 0) to 1.35 (band 7) at tt | 1.64 (band 0) to 1.49 (band 7) at tt |
| |Kvco|/f, 1/V | 0.323 to 2.00 / 0.402 to 2.38 / 0.279 to 1.70 | 0.475 to 0.820 / 0.393 to 0.663 / 0.504 to 1.046 |
| band 7 at vctl 0 V, MHz | 1788 / 1312 / 3000 | 1627 / 1215 / 2085 |
| ring current at 1 GHz, mA | 0.535 / 0.593 / 0.592 | 2.16 / 2.29 / 2.27 |
| smallest step between codes, % | 5.39 / 5.12 / 5.34 | 9.20 / 9.16 / 9.26 |
| control path, ns and immediate share | 4.23, 1.17 / 13.19, 1.06 / 5.45, 1.04 | 1.51, -0.48 / 1.74, -0.69 / 1.23, -0.19 |
| free-running ring at 1 MHz, dBc/Hz (noise budget, estimate) | -85.4 / -85.6 / -86.7 | -94.0 / -93.8 / -94.4 |
| jitter at 1 GHz in all, and from the ring, the replica bias and beta_bias through the loads, ps (noise budget, estimate) | 13.52, 12.57, 2.70, 3.37 at tt / 13.77 at ss_hot / 11.43 at ff_cold | 7.93, 4.65, 5.95, 0.69 at tt / 6.97, 4.92, 4.00, 0.38 at ss_hot / 8.31, 4.46, 6.73, 0.31 at ff_cold |
| loop power at 1 GHz, mW (loop bench, transistor run) | 6.89 / 7.16 / 7.02 | 10.50 / 10.23 / 11.38 |

The ring's current rose about four times and its node charge swing six times (121 fC against 20.6), which took its own share of the jitter from 12.6 to 4.6 ps at tt. The bias that now tunes the ring became the largest source, since the ring moves 3.3 GHz per volt of vbpb. The loop's power rose by about 3.6 mW, inside the stretch row's 12 mW. The first ring's figures come from the rehearsal of 5e1cbaa. This ring's free-running phase noise, jitter and power come from the model and loop benches in the clean-clone rehearsal of e80e079 (README, Results), and its other figures from the osc bench in the same run, which read them as in the rehearsal of 04bdf17.

The parameter sets below were made from the ring before the fixed part's change and are made again with the parameter sets.

| Band ends over the window, MHz (parameter sets of `make parameters`, schematic) | first ring, tt | ring before the fixed part's change, tt | the same, ss_hot | the same, ff_cold |
|---|---|---|---|---|
| band 0 | 1195 to 357 | 518 to 321 | 393 to 280 | 669 to 353 |
| band 1 | 1288 to 569 | 674 to 427 | 509 to 369 | 871 to 474 |
| band 2 | 1381 to 745 | 822 to 531 | 622 to 454 | 1061 to 591 |
| band 3 | 1471 to 892 | 964 to 632 | 728 to 537 | 1243 to 708 |
| band 4 | 1555 to 1021 | 1099 to 728 | 830 to 616 | 1414 to 819 |
| band 5 | 1634 to 1131 | 1228 to 821 | 929 to 693 | 1578 to 929 |
| band 6 | 1705 to 1229 | 1352 to 912 | 1024 to 768 | 1735 to 1035 |
| band 7 | 1771 to 1315 | 1471 to 1000 | 1115 to 841 | 1886 to 1137 |

Every bench that needs a band and a pump code takes them from benches/calibration.py, which follows the logic's calibration rule (logic/koulock_calibration.sv) on the monitor's counts. A binary search over the band code runs with vctl at the middle tap (0.50 vdd) over a gate of 64 reference cycles and finds the slowest band that reaches the target. From that band the choice walks down, each band counted over 512 cycles at the low and high taps (0.42 and 0.58 vdd), until a band's predicted lock lies at or below the centre (39/256 of the tap span above the low tap) or band 0 is counted. The band nearest the centre is kept if it lies inside the calibration window (-272/256 to 350/256 of the span). Its pump code is round(6.336 (low + high) / (low - high)) on the two counts, a half rounded up, so it needs no supply: the taps and Icp R both scale with vdd. A count is taken as the nearest whole count of f / 16 over the gate. On the committed parameter sets this gives the band and code that the logic stores on every channel at tt, ss_hot and ff_cold, which tests/test_calibration.py checks against the logic bench's cold_start runs (doc/notes/calibration-logic-rule.md). On the ring before the fixed part's change the transistor benches ran channel 2 at band 5 code 71 (tt), band 7 code 94 (ss_hot) and band 3 code 53 (ff_cold). The osc bench's calibration on this ring gives band 6 code 45, band 7 code 62 and band 4 code 35, and the parameter sets that the logic's cases take are still those of the ring before.

The band order is a row of its own, osc_band_order: the smallest step between consecutive band codes at the window's centre must exceed 2 %, more than one count of the band search at 500 MHz (1.6 %). The planted fault band_bits swaps band bits 0 and 1 where the band code enters the ring (the ring's instance in the top and in the osc bench's deck), so codes 1 and 2 and codes 5 and 6 trade places. On a patched copy the osc bench at tt read -18.7 % (and an overlap of -0.85 %), against 9.2 % on the clean ring, a margin of 7.2 points over the limit.

vctl moves the slice bias at once, while the tail current follows through the replica amplifier. One fit of this control path serves every bench and the parameter sets (blocks.control_fit, doc/notes/osc-control-path-one-fit.md). It runs at the channel's control point: the calibrated band, at the lock voltage that the calibration predicts from its two tap counts, to the millivolt, at the logic's prescaler select. An ideal source steps vctl by 20 mV in 50 ps at the node itself, and each period of the ring's differential output gives a frequency. The fit is an immediate share a and a second-order lag, a + (1 - a) / (1 + s tau + (s tau / (2 zeta))^2), which rings where the replica loop's damping zeta lies below 1 and is a single pole of tau at the fit's ceiling of 8. The osc bench and the parameter set take channel 2's point, and the settling fit and the model bench's channel fits each channel's own. The settling run's behavioural oscillator (an R, L and C lag), the real-number ring and the linear loop carry the same form.

| Control fit at channel 2's point (parameter sets of `make parameters` at this tree, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, control point, V | 5, 0.836 | 7, 0.711 | 3, 0.808 |
| tau, ns | 1.60 | 2.24 | 0.90 |
| damping | 0.967 | 0.945 | 0.761 |
| immediate share | -0.135 | -0.091 | -0.175 |

Through the filter's R and C2 the step rose with a 12 ns time constant, and the single-lag fit then fixed only tau (1 - a): the osc bench's 1.51 ns and -0.48 and the parameter set's 1.70 ns and -0.31 at tt are one lag, 2.23 ns of excess delay, read 2 mV apart. The control rows of the osc table above come from that fit. On 8096e96 `signoff sim signoff/koulock.toml osc --corner tt` (schematic, 292 CPU-s) read 1.60 ns and -0.135, the tt parameter set's figures to six digits, with every osc row met. The osc bench was not run again at ss_hot and ff_cold, and it prints no damping figure.

### The ring before and after

The ring took its reference from beta_bias, its fixed part at eight times that reference, the replica loop's zero and loads and tail 10 % wider in one change. Before is the clean-clone rehearsal of 9394463 (the ring of 46c6eb2, its reference an ideal 20 uA). After is the clean-clone rehearsal of beb80ec for the osc and loop benches, and the model bench alone on 6a85056 (`signoff sim signoff/koulock.toml model --corner tt,ss_hot,ff_cold`) for the phase noise, the jitter and the narrow loop, all on the schematic. The jitter figures are the noise budget's estimates. The ring's own and the replica's entries of before count the bias in power and leave out the select lines and beta_bias, as the budget then did. The replica margin was not printed before, and the design review read 28 to 45 deg there with its own probe.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| lowest frequency, MHz | 321.0 | 267.8 | 281.0 | 260.9 | 353.5 | 290.6 |
| highest frequency, MHz | 1475.5 | 1557.8 | 1116.9 | 1196.0 | 1896.9 | 2044.6 |
| smallest band overlap, % | 21.25 | 54.77 | 6.515 | 23.94 | 41.51 | 89.8 |
| smallest |Kvco|/f, 1/V | 0.4749 | 0.6026 | 0.393 | 0.5103 | 0.504 | 0.5964 |
| largest |Kvco|/f, 1/V | 0.8204 | 1.494 | 0.6631 | 1.084 | 1.046 | 1.889 |
| ring current at channel 2's lock, mA | 2.158 | 2.195 | 2.292 | 2.304 | 2.266 | 2.304 |
| smallest replica loop margin, deg | not printed | 77.98 | not printed | 67.35 | not printed | 90.82 |
| channel 2 band | 5 | 5 | 7 | 7 | 3 | 3 |
| channel 2 pump code | 71 | 44 | 94 | 62 | 53 | 34 |
| channel 2 lock, V | 0.8364 | 0.8095 | 0.7107 | 0.7568 | 0.8084 | 0.8261 |
| control path time constant, ns | 1.506 | 1.567 | 1.738 | 2.308 | 1.23 | 0.9025 |
| control path immediate share | -0.479 | -0.07009 | -0.6914 | -0.05937 | -0.188 | -0.04844 |
| loop power, mW | 10.5 | 9.723 | 10.23 | 9.521 | 11.38 | 10.66 |
| static phase error, ps | 11.54 | 15.37 | 27.5 | 24.73 | 15.55 | 13.13 |
| free ring's phase noise at 1 MHz, dBc/Hz | -94.03 | -93.96 | -93.81 | -93.65 | -94.44 | -94.34 |
| output phase noise at 1 MHz, dBc/Hz | -95.26 | -94.23 | -96.54 | -95.87 | -94.3 | -93.51 |
| jitter in all, ps | 7.93 | 8.615 | 6.968 | 7.546 | 8.306 | 8.934 |
| jitter from the ring, ps | 4.649 | 4.779 | 4.923 | 5.002 | 4.462 | 4.599 |
| jitter from replica_bias, ps | 5.947 | 6.429 | 3.998 | 4.453 | 6.728 | 7.218 |
| jitter from the band select lines, ps | not printed | 1.664 | not printed | 1.619 | not printed | 0.8976 |
| jitter from beta_bias through the reference, ps | not printed | 0.945 | not printed | 0.6907 | not printed | 1.05 |
| jitter from the pumps, ps | 1.579 | 1.587 | 1.839 | 1.83 | 1.343 | 1.36 |
| narrow bandwidth, channel 0, MHz | 2.483 | 2.361 | 2.505 | 2.485 | 2.404 | 2.266 |
| narrow phase margin, channel 0, deg | 51.21 | 52.45 | 50.04 | 50.83 | 50.4 | 51.09 |

The bands now overlap by a quarter or more at every corner, and |Kvco|/f rises by half at the top of the window, so the logic stores lower pump codes for the same loop gain (channel 2 at code 44 in place of 71 at tt). The loop draws 0.7 to 0.8 mW less at each corner. The jitter rises by about 0.6 ps at each corner, from the replica's larger tuned share and the two entries now counted, and stays inside 11 ps. At the two crossings that the rows hold, the same rehearsal read 103.8 % of overlap and 69.2 deg at slow_cold, and 9.44 % and 80.2 deg at fast_hot, where |Kvco|/f falls to 0.315 /V (signoff/pending, osc_gain_crossings).

## Delay cell layout

The delay cell is the first block drawn, so that the ring is sized from what its layout costs before the whole ring is drawn. layout/ring_oscillator.tcl draws it in Magic with the kit's device generators (sky130A tech), and it will draw the rest of the ring. The script reads every device's W, L and m from the schematic's netlist (build/netlist/delay_cell.spice) and splits each device into fingers, so a resized device is drawn at its new size on the next `make layout`. Nothing in the script holds a device size. It fails when a device is missing or has another model, or when MINP and MINN differ.

From top to bottom the cell holds the loads in one n-well inside an n-tap ring, the gate tracks of the loads and of the pair, and, inside one p-tap ring, the pair above the tail. Each side's loads run from the four MS2 units at the cell's edge to the diode at its centre, and the outn side is the mirror image of the outp side. The pair is eight units of two fingers in the order ABBAABBA, with a dummy unit at each end, so MINP and MINN share one centroid. Every source and drain is a vertical metal 1 stripe of the generator, every net's track is horizontal metal 2 (two nets whose spans do not overlap share a level), and each gate row joins on a metal 1 bar with a strap to its track. The four nets that have tracks in more than one group (outp, outn, tail and vss) meet on metal 3 columns outside the rings, outp on the left and the others on the right. The vss track of the tail row and the vdd track of the loads tap their rings where they cross them. The dummies have every terminal on vss, so LVS drops them as shorted devices.

| Device | Schematic W, L (um), m | Drawn |
|---|---|---|
| MINP, MINN | 76, 0.3, 1 | four units of two 9.5 um fingers each, interleaved ABBAABBA, a dummy unit at each end |
| MTAIL | 280, 0.3, 1 | one device of 28 fingers of 10 um |
| MDP, MDN | 1.2, 0.5, 1 | one finger, at the centre |
| MFP, MFN | 6.58, 0.5, 1 | two fingers of 3.29 um |
| MS0P, MS0N | 2.35, 0.5, 1 | one unit |
| MS1P, MS1N | 2.35, 0.5, 2 | two units |
| MS2P, MS2N | 2.35, 0.5, 4 | four units |

A device wider than 10 um (nfet) or 4 um (pfet) is split into fingers of equal width on a 10 nm grid, and each of m copies is a unit of its own.

| Port | Layer | Place |
|---|---|---|
| inp, inn | metal 2 | pair gate tracks, above the p-tap ring |
| outp, outn | metal 2 | pair row tracks, joined to metal 3 columns (outp left, outn right) |
| vbn | metal 2 | track between the pair and the tail |
| vbpb, sel0, sel1, sel2 | metal 2 | load gate tracks, below the n-well |
| vdd | metal 2 | load row track, tapping the n-well ring |
| vss | metal 2 | tail row track, tapping the p-tap ring |

Every port is labelled on metal in the top cell, in the schematic's order. The cell measures 1413.2 um2. `make layout-check` (DRC, LVS and extraction through build/layout/delay_cell.toml, a working configuration that make writes) passes on commit ffd7133: zero DRC errors in Magic's full rules and the kit's KLayout deck, and a match of every device within 1 %. The first drawing failed both, and doc/notes/delay-cell-layout-drc.md, doc/notes/delay-cell-layout-dummy-lvs.md and doc/notes/delay-cell-layout-finger-width.md give the causes and fixes.

### Wire estimate at the ring's level

LVS refuses ideal elements, so the cell's wire estimate left delay_cell. The 15 fF on each output sat on each stage output net of spice/ring_oscillator.spice, where it stood for the routing between cells until the ring was drawn whole, and left with the drawing. The 3 fF on the tail went, since the drawn cell carries its own wiring. The noise decks that hold single cells (noise_ring_cell.sp and noise_ring_load.sp) carry 15 fF on every cell output, as before. The osc bench at tt (`signoff sim signoff/koulock.toml osc --corner tt`, schematic) moved by less than 0.4 % in frequency:

| Figure (osc bench, tt, schematic) | estimate in the cell | estimate on the ring's nets |
|---|---|---|
| lowest frequency, MHz | 321.03 | 322.27 |
| highest frequency, MHz | 1475.5 | 1479.0 |
| band 7 at vctl 0 V, MHz | 1626.5 | 1630.1 |
| smallest band overlap, % | 21.25 | 21.23 |
| |Kvco|/f, 1/V | 0.475 to 0.820 | 0.474 to 0.821 |
| smallest step between band codes, % | 9.20 | 9.19 |
| channel 2 band, code and predicted lock, V | 5, 71, 0.836 | 5, 71, 0.841 |
| ring current at the channel 2 lock point, mA | 2.158 | 2.150 |
| control path time constant, ns, and immediate share | 1.51, -0.48 | 1.67, -0.34 |
| bench CPU time, s | 325 | 305 |

The left column is the tree of 842da0a and the right one this tree, each bench with one ngspice run at a time. The frequencies rose by 0.2 to 0.4 %, which we put down to the 3 fF that left each tail. The control path's fit moved more than the frequencies, with the lock point 5 mV higher, and the model's parameter sets still hold the earlier fit.

### Extracted cell against schematic

`make drawn-cell` runs three extracted cells (build/extracted/delay_cell.spice, capacitance only) in the ring with the schematic's replica_bias, and the same ring of schematic cells, in the osc bench's calibration form: the ring_loads deck with its converters, prescaler and 20 uA reference, a kick, and the frequency of ring_clk from 40 to 52 ns at a 20 ps step. Both rings carry the 15 fF estimates between cells. The runs below come from `make drawn-cell` on commit ffd7133 (benches/drawn_cell.py, 162 CPU-s of ngspice on two cores).

| Corner | Band | vctl, V | Schematic, MHz | Extracted layout, MHz | Extracted / schematic | Ring current, schematic / extracted, mA |
|---|---|---|---|---|---|---|
| tt | 0 | 0.45 | 519.8 | 466.1 | 0.897 | 1.661 / 1.650 |
| tt | 0 | 1.15 | 322.2 | 292.2 | 0.907 | 0.933 / 0.927 |
| tt | 7 | 0.45 | 1474.2 | 1382.0 | 0.937 | 3.367 / 3.347 |
| tt | 7 | 1.15 | 1002.7 | 939.0 | 0.936 | 1.967 / 1.952 |
| ss_hot | 0 | 0.45 | 394.0 | 357.1 | 0.906 | 1.363 / 1.346 |
| ss_hot | 0 | 1.06 | 281.0 | 257.5 | 0.917 | 0.867 / 0.855 |
| ss_hot | 7 | 0.45 | 1116.9 | 1052.1 | 0.942 | 2.701 / 2.658 |
| ss_hot | 7 | 1.06 | 843.0 | 791.9 | 0.939 | 1.774 / 1.743 |
| ff_cold | 0 | 0.45 | 672.1 | 588.8 | 0.876 | 2.058 / 2.061 |
| ff_cold | 0 | 1.24 | 354.4 | 316.5 | 0.893 | 1.037 / 1.040 |
| ff_cold | 7 | 0.45 | 1889.6 | 1757.2 | 0.930 | 4.193 / 4.219 |
| ff_cold | 7 | 1.24 | 1142.2 | 1050.4 | 0.920 | 2.210 / 2.223 |
| ff_cold | 7 | 0 | 2074.6 | 1937.9 | 0.934 | 4.805 / 4.838 |

The schematic column reads within 0.4 % of the osc bench on this tree (1479.0 against 1474.2 MHz at tt's band 7), whose step is 8 ps against 20 ps here, so each ratio compares runs of one form. The drawn cell runs at 0.88 to 0.94 of its schematic, near the top of the range that the tool notes give for an extracted ring (0.45 to 0.8 of a bare schematic), because this schematic already carries junction areas and the 15 fF between cells. Band 7 loses 6 to 8 % and band 0 8 to 12 %. The ring draws the same current within 2 %.

| Net | Wiring capacitance, fF (extracted layout) |
|---|---|
| inp | 9.10 |
| inn | 7.66 |
| outp | 27.51 |
| outn | 28.06 |
| vbn | 19.93 |
| vbpb | 4.51 |
| sel0 | 3.69 |
| sel1 | 6.09 |
| sel2 | 9.99 |
| vdd | 50.62 |
| vss | 102.43 |
| tail | 79.31 |

Each figure is the sum of every extracted capacitor on that net, to any other net (same run). The device junctions are in the devices' own areas and perimeters, which the extraction takes from the drawing: the pair's drains are shared by two fingers, so each output carries about half the pair drain area that the schematic gives it (8 x 1.38 um2 against 22.0 um2). Of the 27.5 fF on outp, 10.7 fF goes to the tail (the pair's drain and source stripes side by side, and the crossing tracks), 8.1 fF to vdd, 3.3 fF to vss, 2.0 fF to inn and 1.9 fF to the band selects. The tail carries 79 fF where the schematic had 3 fF, most of it (46 fF) to vss through the tail's 29 interleaved source and drain stripes.

### Sizing the ring from the ratio

The drawn ring must keep 8 % of margin on the osc rows that the slowdown moves: band 7 at the window's bottom at ss_hot at least 1080 MHz (osc_high_end), band 0 at the window's top at ff_cold at most 463 MHz (osc_low_end), and band 7 at vctl 0 V at ff_cold below the 2.5 GHz at which the dividers bench shows the prescaler dividing at ff_cold. The routing between cells is still the 15 fF estimate, and we allow it to come out twice as large when the ring is drawn whole. The design review measured that 15 fF costs 3.5 % at band 7's top at ss_hot (1157.5 MHz without it, 1116.9 MHz with it), so the extracted ring must reach about 1119 MHz at ss_hot with today's estimate (1080 MHz over 0.965).

As drawn, at today's sizes, the extracted ring reaches 1052.1 MHz there, 5.2 % over 1000 MHz, so it misses the 8 % margin. The other two hold with room to spare: 316.5 MHz at ff_cold's band 0 (36.7 % below 500 MHz) and 1937.9 MHz at ff_cold's band 7 at 0 V (22.5 % below 2.5 GHz).

So every load and the tail are widened by 10 %, with their copies in replica_bias, and the pair stays as it is (the replica's copies rounded to the 5 nm grid). The loads set the ring's conductance, while much of the output node's charge sits in the next stage's pair gates and the pair drains, which stay, so the frequency rises by most of the widening (6.5 % at ss_hot's band 7 in the study below). The tail carries the 10 % more current at the same saturation voltage, and the replica keeps the quarter-size ratio, so the low level stays at 0.45 vdd.

| Device | Before, W um | Now, W um |
|---|---|---|
| delay_cell MDP, MDN | 1.2 | 1.32 |
| delay_cell MFP, MFN | 6.58 | 7.24 |
| delay_cell slice unit (MS0, MS1, MS2) | 2.35 | 2.585 |
| delay_cell MTAIL | 280 | 308 |
| delay_cell MINP, MINN | 76 | 76 |
| replica_bias MDR | 0.42 | 0.46 |
| replica_bias MFR | 1.645 | 1.81 |
| replica_bias slice unit (MS0R, MS1R, MS2R) | 0.5875 | 0.645 |
| replica_bias MRTAIL | 70 | 77 |

Lengths and counts stay. The script drew a cell with other sizes just as cleanly: with loads twice as wide, the pair 1.3 times as wide and MS2 at m=3 (a run outside make on this tree) it passed DRC and LVS at 1788.1 um2. `make drawn-cell-study LOADS=1.1` writes these sizes into copies of the two netlists under build/drawn-cell, draws and extracts the cell from them with the same script (zero DRC errors and an LVS match, 1411.7 um2) and runs the same points. On commit ffd7133, before the schematics were resized, (163 CPU-s on two cores) the study read:

| Figure (extracted layout, calibration form) | Before | Study at 1.1 | Limit with 8 % margin |
|---|---|---|---|
| band 7, window bottom, ss_hot, MHz | 1052.1 | 1120.4 | at least 1080, or about 1119 with twice the routing estimate |
| band 0, window top, ff_cold, MHz | 316.5 | 335.8 | at most 463 |
| band 7, vctl 0 V, ff_cold, MHz | 1937.9 | 2048.9 | below 2500 (the prescaler at ff_cold) |
| ring current per MHz, band 7 at the window top, tt, uA | 2.079 | 2.105 | |

With twice the routing estimate the proposed ring would read about 1081 MHz at ss_hot, 8.1 % over the limit (scaled by the review's 3.5 %). The schematic ring at the proposed sizes reads 1184.7 MHz there, and the extracted ring 0.946 of it.

Power and jitter hold. At one frequency the proposed ring draws 1.3 % more current than today's (the last row), about 0.03 mA of the ring's 2.15 mA at 1 GHz, or 0.05 mW on the loop's 10.50 mW at tt (loop bench, transistor run, rehearsal of e80e079), inside both power rows. A uniform widening of the slices leaves the ring's relative gain to vbpb as it was, so the bias's share of the jitter stays, and the ring's own share falls slightly, since its nodes carry the layout's extra charge at the same swing and current. These two statements are estimates from the runs above and were not made by the noise budget. The study did not run the osc bench's other rows (band overlap, band order and gain), which move little when every slice widens by the same factor, and the whole ring's layout must show them again.

The schematics now carry these sizes, with the ring's bias from beta_bias and the replica loop's zero (Oscillator, above). `make drawn-cell` on the resized cell (commit 773e818, 174 CPU-s, extracted layout against schematic, calibration form) read:

| Corner | Band | vctl, V | Schematic, MHz | Extracted, MHz | Ratio |
|---|---|---|---|---|---|
| tt | 0 | 1.15 | 267.9 | 243.4 | 0.909 |
| tt | 7 | 0.45 | 1553.1 | 1458.7 | 0.939 |
| ss_hot | 0 | 1.06 | 260.9 | 239.7 | 0.919 |
| ss_hot | 7 | 0.45 | 1192.8 | 1127.5 | 0.945 |
| ff_cold | 0 | 1.24 | 290.4 | 259.7 | 0.894 |
| ff_cold | 7 | 0.00 | 2219.6 | 2076.7 | 0.936 |

Band 7 at the window's bottom at ss_hot reaches 1127.5 MHz extracted, 12.8 % over 1000 MHz, and about 1088 MHz, 8.8 %, with twice the routing estimate. Band 0 at ff_cold's window top reads 259.7 MHz, and band 7 at 0 V at ff_cold 2219.6 MHz on the schematic, 11 % below the prescaler's 2.5 GHz.

## Ring layout

layout/ring_oscillator.tcl draws the ring oscillator core with its replica bias in three steps: the delay cell (above), replica_bias as a cell of its own, and the ring level from three delay cells and the replica. Every size comes from the schematics' netlists. The replica bias stands at the left, and the three delay cells sit in a row to its right, 3 um apart, with their bottoms level with the replica's. Metal 4 lines run along the row, and metal 3 legs join them to the cells' metal 2 tracks at the same places in every cell. Each stage's output line is lengthened to the longest one, 90.59 um of line and legs, so every stage carries the same wire load. Stage 3 taps its outputs on each other's slots, so the crossed return runs as straight as the forward nets. The bias lines (vbn, vbpb, sel0 to sel2, vdd and vss) run in the band of the replica's first transistor row, straight from its delay-cell ports along the row. A guard ring round the block is tied to vss. doc/plots/ring_layout.png shows the drawn block (benches.plot_layout, from build/layout/ring_oscillator.gds).

replica_bias is drawn in rows by kind from the bottom: nmos, pmos, the poly resistors and the MIM capacitors, each transistor row in its own guard ring. The quarter cell's tail and pair stand beside the amplifier's mirror, and the tuned mirrors as a pair. Each row's terminals reach down on metal 2 stubs into a channel below it, where every net has a metal 3 track, and nets in more than one channel, and every port, meet on metal 2 columns beside the rows. RNF (W 2.8 um in the schematic, no kit width) is drawn as eight parallel 0.35 um resistors (signoff/pending, replica_rnf_width). doc/notes/ring-layout-first-draw.md gives the failures of the first draw and their fixes.

| Port | Layer | Place |
|---|---|---|
| vctl, band0, band1, band2, ibias | metal 2 | top ends of the replica's columns |
| outp, outn | metal 4 | left ends of their lines |
| vdd, vss | metal 4 | left ends of their lines |

| Figure (signoff run of signoff/ring_oscillator.toml in the rehearsal of 6134f43, extracted layout) | Value |
|---|---|
| ring_oscillator.area_um2 | 49,537 (264.89 x 187.01 um) |
| replica_bias.area_um2, delay_cell.area_um2 (make layout-check) | 23,072 and 1411.7 |
| ring_oscillator.wiring_fF, every extracted capacitor | 2459.6 |
| DRC: the kit's KLayout deck and Magic's full rules | zero errors |
| LVS | match |
| ring.fmax_mhz (band 7, window bottom, P = 4) at tt, ss_hot, ff_cold | 1360.2, 1062.8, 1753.6 MHz |

ring_high_end holds the drawn ring alone in signoff/ring_oscillator.toml: the ring bench runs its flat extraction with the top's loads and beta_bias from their schematics, in the osc bench's sweep form (25 to 33 CPU-s a corner in the rehearsal of 6134f43). fault_ring_contact leaves out the via 2 under stage 1's outp leg, and signoff's lvs of that configuration catches it.

| Net (extracted layout, make extract on 6134f43's tree) | Wiring capacitance, fF |
|---|---|
| stage outputs (outp, outn, stage1p to stage2n) | 52.7 to 57.0 each |
| vbn | 118.0 |
| vbpb | 157.5 |
| sel0, sel1, sel2 | 107.5, 119.9, 124.1 |
| replica's vbn_drive | 53.1 |
| stage 1's tail | 86.7 |
| vdd, vss | 981.4, 1151.6 |

Each figure sums every extracted capacitor on the net, to any other net. A stage output carries 56 fF where the single cell's own outp carried 27.5 fF and the estimate added 15, so the routing between cells came out at about 28 fF a net, nearly twice the estimate.

### The ring in the benches

ring_oscillator is listed whole in signoff/koulock.toml with its layout key, and the osc, pump, loop, step and model benches simulate its flat extraction. The model bench's noise decks hold one delay cell and one replica bias at a time and take them from their schematics (doc/notes/ring-partition.md). The flat extraction gives every finger its own line, 388 transistors where the schematic has 60, and the osc bench took 1081 CPU-s at tt on it (signoff sim at tt, this tree) against 392 on the schematic ring (rehearsal of c8de39c) and 513 with the fingers merged (rehearsal of 6134f43). benches/extraction.py merges the fingers that share their four nets, model, W and L into one device with m copies and the fingers' mean junction areas, and `make extract` writes that netlist, which signoff/koulock.toml names with `extracted`. On band 7's sweep point at tt the merged ring ran 1360.229399 MHz and 3.645150 mA, the same as the full extraction to those digits, in 16.7 CPU-s against 44.2 (one run each, side by side on the loaded machine).

### The drawn ring against its schematic

The extracted column comes from the clean-clone rehearsal of 6134f43 (osc and model benches, drawn ring's extraction with merged fingers). The schematic column comes from `signoff sim --schematic signoff/koulock.toml osc` and `... model` at each corner on the same tree before its commit, where the ring is its schematic level on the two cells with no wire estimate. That tt osc run read the ring record from 40 ns, which moves none of the figures below.

| Figure (osc bench) | tt, schematic / extracted | ss_hot, schematic / extracted | ff_cold, schematic / extracted |
|---|---|---|---|
| band 0 at the window's top, MHz | 279.4 / 222.9 | 271.4 / 223.4 | 304.9 / 235.5 |
| band 7 at the window's bottom, MHz | 1615.6 / 1360.2 | 1241.1 / 1062.8 | 2121.9 / 1753.6 |
| band 7 at vctl 0 V, MHz | 1789.9 / 1518.1 | 1361.6 / 1172.2 | 2323.8 / 1939.3 |
| extracted over schematic, band 0 top and band 7 bottom | 0.798, 0.842 | 0.823, 0.856 | 0.772, 0.826 |
| smallest band overlap, % | 54.0 / 51.2 | 23.9 / 21.3 | 87.5 / 85.3 |
| \|Kvco\|/f over every band, 1/V | 0.606 to 1.449 / 0.617 to 1.424 | 0.512 to 1.069 / 0.508 to 1.056 | 0.602 to 1.822 / 0.629 to 1.842 |
| channel 2 band and lock voltage, V | 5, 0.846 / 6, 0.759 | 7, 0.808 / 7, 0.579 | 3, 0.856 / 5, 0.894 |
| ring current at channel 2's lock point, mA | 2.104 / 2.534 | 2.187 / 2.735 | 2.221 / 2.561 |
| replica loop margin, smallest, deg | 79.2 / 74.3 | 68.5 / 64.2 | 92.3 / 86.6 |
| replica loop crossover, MHz | 108 to 285 / 88 to 230 | 80 to 192 / 67 to 157 | 157 to 425 / 125 to 342 |

| Figure (model bench, noise budget, estimate) | tt, schematic / extracted | ss_hot, schematic / extracted | ff_cold, schematic / extracted |
|---|---|---|---|
| free ring's phase noise at 1 MHz, dBc/Hz | -93.85 / -94.07 | -93.61 / -93.82 | -94.41 / -94.38 |
| output phase noise at 1 MHz, dBc/Hz | -94.54 / -94.50 | -95.95 / -94.42 | -94.31 / -93.86 |
| jitter in all, ps | 8.59 / 8.20 | 7.70 / 7.35 | 8.43 / 9.42 |
| from the ring | 4.77 / 4.78 | 4.97 / 5.37 | 4.48 / 4.45 |
| from replica_bias | 6.39 / 5.85 | 4.69 / 3.87 | 6.67 / 7.76 |
| from the band select lines | 1.68 / 1.68 | 1.70 / 1.47 | 0.92 / 1.59 |
| from beta_bias through the ring's reference | 0.90 / 0.98 | 0.69 / 0.81 | 0.99 / 1.08 |
| from the pumps, from the filter | 1.59, 1.37 / 1.59, 1.30 | 1.83, 1.31 / 1.80, 1.12 | 1.36, 1.32 / 1.37, 1.33 |

The drawn ring runs at 0.77 to 0.86 of its bare schematic. Every band loses about the same share, so the overlap, the band order and |Kvco|/f barely move, while channel 2 locks one or two bands higher, or at ss_hot, where band 7 is the top, at a lower vctl, and the ring draws 15 to 25 % more current at channel 2's lock point. The replica loop crosses lower, with 4 to 6 degrees less margin, since the extraction adds capacitance at the tails and at vbn. The jitter moves with the lock point more than with the layout: the ring's own share is the same within 0.4 ps, and replica_bias's share follows the lock voltage: lower at tt and ss_hot, where the drawn ring locks at a lower vctl, and higher at ff_cold, where it locks higher.

The single cell's study predicted less. Three extracted cells in a ring with the schematic replica bias and the 15 fF estimates ran at 0.939 and 0.945 of the same ring of schematic cells at tt's and ss_hot's band 7 (make drawn-cell on 773e818, above), and about 0.91 of a bare schematic, since the estimate alone cost 3.5 %. The whole ring loses 6 % more than that: each stage net carries about 28 fF of routing where the estimate gave 15, and the replica and its bias lines carry their own wiring. Band 7 at ss_hot's window bottom reads 1062.8 MHz, 6.3 % over osc_high_end's 1000 MHz, so the row holds, short of the 8 % that the sizing aimed at. Band 0 at ff_cold's window top reads 235.5 MHz against at most 500, and band 7 at 0 V at ff_cold 1939.3 MHz, below the prescaler's 2.5 GHz there.

## Dividers

tspc_prescaler is two TSPC flops whose first input stage picks P = 2, 3 or 4. No start state locks up. At P = 3 the output is high one cycle in three. divider8 is a 4-bit Johnson counter with one term that clears the unused cycle, and an output flop with its own clock pair. Two flops sample ref on the falling clock edge. When align, wide, this sample and not the previous one are all high, the counter loads 0111, so out rises on the 8th rising edge after the sample. ref_retimer is the same output flop with the same data inverter, clock pair and a dummy copy of divider8's shared clock inverter, so both clock pins carry the same load. monitor_divider is a 2-bit Johnson counter.

| Figure (dividers bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| prescaler divides by 2, 3, 4 at 2.0, 1.6, 2.5 GHz | yes | yes | yes |
| monitor count error with divider8 reloading | 0.2 | 0.8 | 0.2 |
| realignment error, ns | 0.018 | 0.017 | 0.014 |
| ref_retimer clock to output, ps | 208 | 275 | 163 |
| clock-to-output difference of the two flop copies, ps | 0.7 | 1.1 | 1.2 |

These come from `python3 -m benches dividers` runs with a 16-cycle gate. The bench now counts over 8 reference cycles to save CPU time.

## Delay line and combined clock

Each dll_stage has two current-starved inverters. Each inverter steers a fixed current either onto its output or into a dump fet, so the starving fets stay saturated and share no charge with the output, and two static inverters restore each tap. dll_detector pairs each tap16 edge with the next reference edge. dll_pump steers 30 uA up and down currents between the 5 pF control capacitor and a park node held at the control voltage. edge_combiner ANDs tap 2k with tap 2k+1 and ORs the eight pulses in a tree of two-input gates with both stack orders in parallel. doc/notes/dll-design.md has the details.

| Figure (dll bench, schematic, no mismatch) | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst edge-spacing error, ps | 74.2 | 89.0 | 75.6 |
| reference cycles to lock from minimum delay | 15 | 18 | 16 |
| tap16 static error, ps | 42.6 | 64.8 | 24.5 |
| stage delay range, ns | 1.76 to 7.60 | 2.06 to 7.42 | 1.42 to 7.68 |

These come from `python3 -m benches dll --corner NAME` on the schematic, with the reference side built from the one deck that the loop bench uses too (benches/decks/reference_side.sp, loaded by both PFDs, divider8's reference input and the ref_clk pin). The nominal run locks from minimum delay. A mismatch sample can't read the nominal run's result, so it finds its own start: two one-period runs with the control forced to 0.38 and 0.42 V give the control where the line spans one period, and a free run from there settles 16 periods and measures 4. A line started from rest slows by about 0.9 ns over five periods while its bias recovers, so a sample needs those 16 periods (doc/notes/dll-line-start-settling.md). Both runs fail unless the control moves less than 0.5 mV over the measured periods.

In this bench the PFDs' feedback and divider8's clock are held low, so those three cells only load their nets, yet they held 40 % of the reference side's devices and half of a sample's CPU time. A sample therefore first runs the cells alone, each net driven with its edges in lock, and replaces each cell by a capacitor that draws the same charge an edge: about 6.0 fF on combined and on ref_retimed and 0.7 to 0.87 fF on ref_clk. The nominal run and the loop and step benches keep the cells. On the same seeds the capacitors moved the samples' edge error by -0.4 to +17 ps (six samples, two a corner), within the bench's own repeatability: sample 1 at tt read 121.8 and 135.6 ps with the capacitors from starts 0.5 mV apart (doc/notes/ci-time-over-limit.md). A sample whose control still moves by 0.5 mV or more over its four measured periods runs once more from its start and settles 32 periods, because at ff_cold the control of some samples wanders by 0.5 to 0.9 mV over four periods after the sixteenth. In the clean-clone rehearsal of commit 9f89437 (schematic) the worst of 16 samples was 150.8 ps at tt, 169.7 ps at ss_hot and 134.3 ps at ff_cold. ff_cold sample 5 alone needed the retry, settled to 0.43 mV over its last four periods and read 65.3 ps. The samples took 148 to 538 CPU-s each, the one with the retry the most.

## Phase detectors, pumps and filter

pfd is a tri-state detector with a reset delay of 270 ps at tt. An nfet on each flop's master feedback node, gated by the reset, clears the master inside the reset pulse, so the PFD can't fire again while both inputs stay high (doc/notes/pfd-fired-again-at-ff-cold.md). pump_reference forces 2/9 vdd across Rb, two copies of the filter's R, so the unit current is a fixed fraction of vdd over R and Icp R follows vdd. Both pumps are binary slices of that unit, steered between vctl and a dummy node. pump_narrow's dummy node follows vctl through a unity-gain follower (a 20 uA lvt pair), so the switches' source and sink nodes sit at the same voltage whichever way the current flows and share no charge with vctl at turn-on. The pull-ups of the NAND that drives its dn switch are half width, so the source half's current ends as late after dn as the sink half's after up (doc/notes/pump-narrow-dummy-follower.md). pump_wide's dummy node sits near mid-supply. A disabled pump keeps its mirrors biased and conducting and steers both halves into its dummy node, where they cancel, so both halves are on within a few percent 20 ns after enable (doc/notes/pump-enable-transient.md). This costs about 1.7 mW at tt, because pump_wide's current flows on in narrow lock. pump_wide's dummy node is held by a class AB follower sized for its current at code 127 (doc/notes/pump-wide-dummy-node.md). loop_filter holds C1 as 32 MIM capacitors of 30 um by 30 um and C2 as two of 24.3 um, both returned to vdd, with an lvt transmission gate for Rs and a res_high_po preset divider that draws no current at code 00.

| Figure (pump bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and code (calibration) | 2, 49 | 6, 85 | 0, 25 |
| reference spur, dBc | -60.3 | -59.7 | -45.2 |
| pump null at that band and code, ps | -7.1 | 4.0 | -21.9 |
| Icp R at code 44, V | 0.433 | 0.411 | 0.456 |
| up and down mismatch, % | 2.13 | 2.54 | 2.67 |
| current flatness over the window, % | 2.48 | 2.02 | 3.12 |
| pump_wide over pump_narrow | 7.96 | 7.97 | 7.93 |
| pump_narrow's worse half 20 ns after enable, % off | 0.91 | 1.36 | 4.01 |
| pump_wide's worse half 20 ns after enable, % off | 0.44 | 1.12 | 1.16 |
| bias line kick when pump_wide enables, mV | 1.63 | 3.16 | 0.67 |
| pump_wide dummy node excursion at code 127, mV | 181 | 165 | 188 |
| PFD reset pulse, ps | 270 | 347 | 206 |
| most PFD pulses per cycle, equal 250 MHz inputs | 1 | 1 | 1 |

These come from `signoff sim signoff/koulock.toml pump --corner NAME` runs on the schematic netlists with the dummy follower (617 to 738 CPU-s). The follower moved the null at ff_cold from 107.0 to -21.9 ps. The spur at ff_cold rose from -64.1 to -45.2 dBc, because the bench's fitted null leaves a drift of 30 uV a cycle there (doc/notes/pump-narrow-dummy-follower.md). The follower's tail adds gate area to the bias line, whose kick when pump_wide enables grew from 0.92 to 1.63 mV at tt. Before the enable change, pump_wide's source half was still fully off 20 ns after wide rose at tt, and pump_narrow's after pumps_off fell.

The PFD's reset pulse leaves the planned 200 to 300 ps at ss_hot, because a plain gate delay spans about 1.7 to 1 over the corners. It stays above the pumps' turn-on time at every corner. The spur is taken at the fb offset where the narrow pump's net charge per cycle is zero, found from a line fitted through six trial offsets (doc/notes/pump-null-search.md).

## Lock indicator and bias

beta_bias is a beta multiplier with K = 4 and a res_high_po of W 1 um and L 9.2 um, with a start-up that kicks its pfet gate. Each of its five outputs (the line, the indicator, the two converters and the ring's slice bias) copies the diode device 1 to 1. lock_indicator charges a 0.45 pF MIM capacitor with 20 uA while up or dn is high. The discharge flows all the time, Ic/5 while wide and 2 Ic/5 while narrow, switched by the indicator's own output, which gives the 20 % and 40 % balance points (doc/notes/indicator-balance-moved-with-capacitor-voltage.md). A Schmitt trigger with low thresholds senses the capacitor. The indicator bench sweeps the duty in 5 % steps and then in 1 % steps between the last two, from `python3 -m benches indicator --corner NAME`.

| Figure (indicator bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| highest duty that hands over, % | 20 | 20 | 20 |
| lowest duty that returns to wide, % | 42 | 42 | 42 |
| dwell at 6 % duty, ns | 169 | 161 | 159 |
| beta_bias output, uA | 19.9 | 21.1 | 20.0 |

## Closed loop

The loop bench (`python3 -m benches loop`, bench loop in signoff) works at channel 2, 1 GHz, in the specification's two-run form, because the whole acquisition on transistors costs far more than 30 minutes a corner. The settling-run form lives in benches/settling.py and serves the step bench too.

1. Fit. The band and pump code come from the shared calibration. Four more runs of the transistor ring with its loads give f(vctl) around the lock point, and the osc bench's control step gives the control path's time constant and immediate share.
2. Line run. The reference side of the top (benches/decks/reference_side.sp) locks from minimum delay on its own for 0.9 us, beside step 1. Its control voltage is carried into the settling run, and every node over its last period is kept for step 4.
3. Settling run. Every block is on transistors except the ring, converters and prescaler, which become a controlled oscillator (XSPICE d_osc) at f/P with 60 ps edges, fitted in step 1. Its control input carries the measured doublet. The control logic runs in it, co-simulated (below). The run starts with vctl and C1 at the voltage that puts the ring 3 % below 1 GHz, the indicator narrow and the logic in reset with the pumps off. The logic is released warm, takes the channel's codes and a control write through its register port, and raises align, enables the pumps and pulses force_wide after the fifth reference edge, at 130.5 ns. So the run shows both pumps' enable, acquisition, handover and narrow settling. It lasts 1.0 us, 0.87 us after force_wide. At its end the narrow loop must be at rest: narrow over the last eight reference cycles and its phase error drifting less than 3 ps a cycle. A run not at rest goes on from its end state in chunks of 12 periods, up to 24 more. A continuation can't carry the logic's state, so it holds the logic's outputs by sources (benches/decks/loop_top.sp) at the band, code, align high, pumps on and force_wide low that the logic drives in its state RUN, and the bench checks those outputs at the end of the co-simulated run.
4. Alignment. Two runs of the whole top with the pumps off. The first, at the oscillator table's lock voltage, measures the top's ring and moves vctl to the target. The second, at that start vctl, finds a divider8 edge in steady counting and writes the ring's and the dividers' nodes throughout, and their state 3 ns before the edge is kept. The ring frequency of the top itself at that vctl is measured there, so the transistor run starts where the top's own ring runs at 1 GHz.
5. Transistor runs. Every block is on transistors and starts running. The reference side takes every node from the line run at the instant that its record puts the retimed reference edge 200 ps after divider8's edge, so the feedback leads and the loop must correct it. The line run's record is kept at steps of up to 100 ps, so a first run of 4.5 ns reads both first edges, and the ring and dividers are then taken from the alignment record that much earlier or later. The narrow PFD starts idle, and the bench fails if up, dn, the retimed edge or divider8 starts high. Ten reference cycles follow, and the same ten cycles with pumps_off high run beside them. The pumps_off run gives the ring's own walk a cycle. Each run that follows another run of the same circuit takes that run's operating point as its .nodeset, which cuts the operating point of the whole top from about 20 CPU-s to under one (doc/notes/loop-step-levers.md).

### Control logic in the settling run

The settling run co-simulates koulock_logic (logic/*.sv) in ngspice through XSPICE d_cosim. `make cosim` builds it with ngspice's vlnggen script and Verilator into build/cosim/koulock_cosim.so, from the wrapper logic/cosim/koulock_cosim.sv, which gathers the logic's pins into one input vector and one output vector because vlnggen orders a top module's ports by its own rule. The deck is benches/decks/loop_logic.sp, and benches/settling_logic.py adds the library, the output timing of the corner and the port sources. Verilator runs with --x-initial-edge, so the logic's asynchronous reset acts at time zero as it does in an event simulator. Without it the outputs read zero (pumps on, psel 0, pump code 0) until the first ref_clk edge.

| Net | Direction | Bridge | Threshold or levels | Delay |
|---|---|---|---|---|
| ref_clk, mon_clk, wide | top to logic | adc_bridge | vdd/2, a CMOS input's switching point (0.9, 0.855 and 0.945 V at tt, ss_hot and ff_cold) | 1 ps, and the bridge sees a crossing at the first time point past it |
| rst_n, warm, reg_we, reg_addr, reg_wdata | deck's sources to logic | adc_bridge | vdd/2 | as above |
| band, psel, pump_code, align, dll_hold, force_wide, pumps_off, preset, locked | logic to top | d_cosim output delay, then dac_bridge | 0 and vdd | the flop's clock to output at half swing, with its ramp |

The outputs stand for a sky130_fd_sc_hd dfrtp_1 driving about 10 fF. From the kit's Liberty tables at 23 ps input slew, its clock to output at half swing is 0.37 ns at tt (tt_025C_1v80), 0.78 ns at ss_hot (ss_100C_1v60, the slowest library near 1.71 V and 125 C) and 0.24 ns at ff_cold (ff_n40C_1v95), and its 20 to 80 % transition is 85, 190 and 67 ps. The dac bridge ramps over the whole swing, so its ramp is the transition over 0.6 (0.14, 0.32 and 0.11 ns) and d_cosim's delay is the clock to output less half the ramp. The flow is not built, so no clock tree delay is added. locked has no pin on the top. Its bridge drives an unloaded node that the run records.

rst_n rises at 1.0 ns with warm high, a nanosecond before the reference's first rise. The port's sources change at the reference's falling edges, half a period before the edge that takes each write and half a period after it.

| Reference edge after rst_n rises | Port | Logic |
|---|---|---|
| 1, 2 | | reset synchroniser |
| 3 | band_code of the channel (address 7) = fitted band | stored, while START sees warm high and enters the warm idle |
| 4 | pump_code of the channel (address 10) = fitted code | stored |
| 5 | control (address 0) = 2, channel 2 | a command: stored codes out, align high, pumps on, force_wide for one cycle, ACQUIRE_WAIT |

force_wide therefore rises after the fifth edge, 4.05 reference periods after rst_n. The stored codes take port writes in START when warm is high and the synchronised reset has let go, so the band can go in on the same edge that takes the sequencer to the warm idle (doc/notes/loop-settling-logic-start.md). Verilator starts the codes' reset synchroniser at zero, so the run begins as after a cold reset (cal_fail 0, codes 0 and 20) and then writes the channel's codes.

locked can't rise in this run. wide falls at 0.347 us at tt, between reference edges 11 and 12 after rst_n rises, and the logic enters RUN when its synchroniser passes the fall on. The lock detector then needs wide low for 64 edges and a monitor count within the window, and the monitor's first count in RUN ends no sooner than 256 edges later (8.2 us), while the run ends at edge 32. The bench prints logic_locked, and logic_locked_edges when it rose.

An adc bridge turns each crossing into an edge at the first time point past it, so every edge that the logic sees lags its crossing by less than the time step across it. The logic takes its port and wide through flops on ref_clk, so that lag moves only the timing of its outputs.

| Figure (loop bench, schematic, channel 2, logic co-simulated) | tt | ss_hot | ff_cold |
|---|---|---|---|
| reference edges from rst_n to force_wide, and periods | 5, 4.05 | 5, 4.06 | 5, 4.04 |
| handover, us | 0.347 | 0.366 | 0.321 |
| static phase error at rest, ps | -6.7 | 2.7 | -15.2 |
| drift over the last eight cycles, ps a cycle | -0.88 | -1.30 | -0.72 |
| wide PFD duty in narrow lock, % | 7.7 | 10.0 | 6.1 |
| first error, and correction less walk (transistor run), ps | -176.4, 71.0 | -170.9, 84.6 | -185.9, 69.8 |
| first correction's charge over Icp x (dn less up) | 1.003 | 1.162 | 0.948 |
| power, mW | 6.89 | 7.16 | 7.02 |
| locked from the logic | 0 | 0 | 0 |
| wide low at the end, of 32 edges after rst_n | 21 | 20 | 22 |
| time step across ref_clk's crossings, median and largest, ps | 13.2, 17.8 | 21.6, 25.6 | 11.5, 14.2 |
| across mon_clk's, ps | 21.0, 27.3 | 28.7, 36.2 | 16.4, 19.6 |
| across wide's, ps | 19.0, 25.6 | 62.4, 100 | 32.0, 52.3 |
| settling run, CPU-s | 568 | 537 | 579 |
| loop bench, CPU-s | 1601 | 1517 | 1755 |

These come from the clean-clone CI rehearsal of 5e1cbaa (schematic). Every row of the loop bench was met at each corner. The transistor runs don't involve the logic. The rehearsal's tt settling deck, run again on a core of its own beside the run with the logic's outputs held by sources on another, took 539.4 CPU-s against that run's 507.7, 6.2 % more. The deck of the earlier start, with force_wide after the sixth edge, had taken 461.8 against 482.6 in the same way. The run lasts 1.0 us as before, 0.87 us after force_wide (doc/notes/loop-settling-logic-start.md). The start of the tt run is in doc/plots/logic_settling_tt.png, drawn by benches/plot_logic.py from the settling.txt and logic.txt of the tt run in the rehearsal of 5e1cbaa.

The library builds with the Verilator on this machine (5.046) and with Debian's 5.032, which .ci/run installs where Verilator is missing. The 5.032 library was built by hand with vlnggen and run in a deck of the logic alone with ideal sources, where its output edges fell at the same instants as the 5.046 library's.

The bench calls the loop locked when all of these hold:

| Check | Run | Condition |
|---|---|---|
| at rest | settling | narrow over the last eight reference cycles, phase error drifting less than 3 ps a cycle |
| count | transistor | 32 ring cycles and 2 monitor cycles in every divider8 cycle |
| correction | transistor | the feedback starts leading, and the first cycle's change of phase error less the walk exceeds both the walk and 20 ps |

static_phase_ps is the magnitude of the mean narrow phase error over the last eight cycles at rest, wide_duty_pct the wide PFD's duty over the last 200 ns of the settling run, and power_mw the mean supply power over the ten transistor cycles. The first correction's charge is integrated through a zero-volt source at pump_narrow's output (vnarrow_current in spice/koulock.spice) and printed as charge_ratio, its share of Icp times the dn-less-up width. Its own rows hold it within 25 % of one. pumps_off_corrected must read 0, which shows that the correction judge can fail.

| Figure (loop bench, schematic, channel 2) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 2, 49 | 6, 85 | 0, 25 |
| control lag, immediate share | 4.1 ns, 1.17 | 13.0 ns, 1.06 | 5.1 ns, 1.04 |
| handover, us | 0.227 | 0.248 | 0.196 |
| static phase error at rest, ps | -31.1 | -15.7 | -23.4 |
| drift over the last eight cycles, ps a cycle | 2.40 | 1.78 | 0.91 |
| wide PFD duty in narrow lock, % | 8.4 | 10.2 | 6.3 |
| first error, and correction less walk, ps | -176.4, 69.7 | -171.8, 86.3 | -189.7, 72.2 |
| walk in the pumps_off run, ps a cycle | -0.79 | -1.56 | -8.41 |
| first correction's charge over code x 2 uA x (dn less up) | 0.997 | 0.945 | 1.174 |
| power, mW | 6.89 | 7.16 | 7.02 |

These come from `signoff sim signoff/koulock.toml loop --corner NAME` runs of the settling run with the logic's outputs held by sources, on the schematic with pump_narrow's dummy follower (3821, 3537 and 4453 CPU-s), whose charge was then judged against code x 2 uA. The bench now asks for the pump's own Icp, from an operating point of pump_narrow at the code and the start vctl, since pump_reference's unit moves with the corner (1.97, 1.56 and 2.48 uA). The figures of the CI run at every corner are in the README. Before the follower the static error was 5.4, -68.2 and 127.9 ps and the charge ratio 1.35, 0.72 and 2.55 (doc/notes/loop-first-correction-charge.md). The lock transient of the tt settling run is in doc/plots/lock_tt.png.

## Loop model

The model bench (`python3 -m benches model`, bench model in signoff) fits every block the linear loop needs at its own corner, through the bench's header and netlists, and computes the narrow and wide loops on every channel. model/linear.py holds the equations.

The open-loop gain of each loop is

    G(s) = Icp / (2 pi) * Z(s) * Kvco / (s N) * exp(-s Td) * (a + (1 - a) / (1 + s tau + (s tau / (2 zeta))^2))

with Z(s) the impedance of R in series with C1, in parallel with C2, Td the pump's sampling delay of half a comparison period, and tau, zeta and a the ring's control lag, its damping and its immediate share. fc is where |G| = 1, found numerically, and the phase margin is the angle of -G at fc. The narrow loop compares at 31.25 MHz (Td = 16 ns) with R, C1 and C2 and pump_narrow's current as the loop sees it. The wide loop compares at 250 MHz (Td = 2 ns) with R in parallel with Rs, pump_wide's DC current, the filter's capacitors as measured with Rs's gate on, and N/8 at its PFD.

A pulse's current outlasts the PFD's pulse, so pump_narrow delivers 9 to 12 % more charge per unit of phase error at tt than its DC halves give. The narrow loop's Icp therefore comes from two charge runs at each channel's code and lock voltage (benches/blocks.py, pump_gain). Each drives the narrow PFD at 31.25 MHz with its feedback 200 ps late or 200 ps early, and the wide PFD at 250 MHz on time, into pump_narrow (enabled) and pump_wide (disabled) at the code, with vctl held at the lock voltage by a zero-volt probe (deck model_pump_charge). Over a reference cycle the mean current into vctl falls by the up half times 200 ps / 32 ns with the late feedback and rises by the dn half with the early one, so

    Icp = (up + dn) / 2 = (I_early - I_late) x 32 ns / (2 x 200 ps)

and the on-time run that the step bench also makes drops out of the mean. Each run settles for one reference cycle and measures one at a 20 ps step limit. At tt that reads each half within 0.5 % of the step bench's form (two settling and three measured cycles at 10 ps) on every channel, at about a fifth of its CPU time a run, 40 CPU-s for the bench's six runs against 269 for the full form's nine (doc/notes/model-pump-gain.md).

| Fit at each corner | Run |
|---|---|
| band and code for each channel | calibration, ring with its loads |
| |Kvco| at the lock point | two ring runs either side of the lock voltage, moved until they straddle the target |
| Icp of pump_narrow as the loop sees it | two charge runs at the code and lock voltage, the narrow feedback 200 ps late and 200 ps early (above) |
| Icp of pump_wide, and pump_narrow's DC Icp for comparison | DC run of pump_narrow and pump_wide with pump_reference, vctl held at the lock voltage, each half through its own probe |
| R, Rs, C1, C2 | AC impedance of loop_filter at vctl from 10 kHz to 100 MHz, narrow and wide, fitted by least squares (worst misfit 1.6 %) |
| PFD reset pulse | narrow PFD with equal 31.25 MHz inputs, loaded by pump_narrow |
| control lag, damping and immediate share | blocks.control_fit at the channel's control point (Oscillator above) |

| Corner, channel | band | code | lock V | |Kvco|/f, local (secant), 1/V | Icp as the loop sees it, uA | Icp DC, uA | Icp wide, uA | R, Ohm | Rs, Ohm | C1, pF | C2 (wide), pF | tau, ns | a |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 0 | 0 | 24 | 0.970 | 1.911 (1.865) | 53.3 | 47.4 | 378 | 4999 | 770 | 58.23 | 2.462 (2.740) | 5.93 | 1.15 |
| tt 1 | 0 | 24 | 0.756 | 1.779 (1.869) | 51.8 | 47.3 | 377 | 4999 | 740 | 58.23 | 2.459 (2.709) | 18.80 | 1.01 |
| tt 2 | 2 | 49 | 0.807 | 0.933 (0.900) | 106.3 | 96.4 | 767 | 4999 | 744 | 58.23 | 2.460 (2.729) | 4.23 | 1.16 |
| ss_hot 0 | 0 | 23 | 0.824 | 1.896 (1.884) | not run | 36.1 | 288 | 5969 | 897 | 65.34 | 2.770 (3.052) | no lag | |
| ss_hot 1 | 2 | 44 | 0.780 | 1.038 (1.003) | not run | 68.8 | 548 | 5972 | 898 | 65.34 | 2.769 (3.051) | 16.68 | 1.01 |
| ss_hot 2 | 6 | 85 | 0.855 | 0.531 (0.515) | not run | 132.2 | 1051 | 5968 | 897 | 65.34 | 2.770 (3.053) | 13.00 | 1.06 |
| ff_cold 0 | 0 | 25 | 1.190 | 1.468 (1.781) | not run | 62.2 | 493 | 4182 | 662 | 51.50 | 2.178 (2.457) | 3.86 | 1.20 |
| ff_cold 1 | 0 | 25 | 0.958 | 1.774 (1.775) | not run | 62.3 | 493 | 4182 | 628 | 51.50 | 2.176 (2.471) | 3.79 | 1.17 |
| ff_cold 2 | 0 | 25 | 0.801 | 1.742 (1.784) | not run | 62.0 | 492 | 4182 | 620 | 51.50 | 2.174 (2.448) | 5.11 | 1.04 |

| Loop (model bench, fits on the schematic) | tt | tt, DC Icp | ss_hot, DC Icp | ff_cold, DC Icp |
|---|---|---|---|---|
| narrow fc, channels 0, 1, 2, MHz | 2.45, 2.23, 2.39 | 2.20, 2.05, 2.18 | 1.96, 2.04, 2.00 | 1.94, 2.30, 2.25 |
| narrow phase margin, channels 0, 1, 2, deg | 53.8, 54.1, 53.9 | 54.8, 54.7, 54.7 | 55.9, 55.6, 56.2 | 52.4, 52.3, 52.0 |
| wide fc, channels 0, 1, 2, MHz | 19.3, 16.8, 18.3 | 19.3, 16.8, 18.3 | 16.1, 16.9, 17.0 | 16.8, 19.3, 18.4 |
| wide phase margin, channels 0, 1, 2, deg | 56.0, 53.9, 56.4 | 56.1, 53.9, 56.4 | 54.5, 54.2, 55.2 | 55.9, 54.5, 52.1 |
| PFD reset pulse, ps | 269 | 269 | 346 | 206 |

The tt rows of the fit table and the first tt column come from `signoff sim signoff/koulock.toml model --corner tt` on the schematic at commit cc3e9fd, the first ring. The ring has since been redesigned (Oscillator above), and the model bench on the new ring at tt (1bc533f) read a narrow fc of 2.34 to 2.48 MHz with 51.2 to 51.6 deg, a wide fc of 17.2 to 18.4 MHz with 39.7 to 40.8 deg, and jitter_ps 7.92. In the clean-clone rehearsal of 04bdf17 the model bench on the new ring read a narrow fc of 2.04 to 2.42 MHz with 50.8 to 53.5 deg at ss_hot and 2.31 to 2.58 MHz with 49.6 to 50.5 deg at ff_cold (README, rehearsal of 04bdf17). Its runs took 813 CPU-s, and it read jitter_ps 13.08 at tt, where the noise budget below, on the DC Icp, reads 13.52. The columns marked DC Icp and the ss_hot and ff_cold rows come from the model bench in the CI run of the README's results, which took the narrow loop's Icp from pump_narrow's DC halves. Every band, code, lock voltage, gain, filter value and control doublet at tt reads the same in both runs to the table's precision. At ss_hot, channel 0, the control step's best fit lies on the fit's 0.5 ns floor, so no lag is resolved there and the model takes that channel's control path as immediate. At ff_cold the local gain at channel 0's lock lies 18 % below the secant gain that sets its code, so that channel has the lowest bandwidth. The planted fault that doubles pump_narrow's output mirror doubled the fitted Icp and took the narrow bandwidth to 3.9 to 4.2 MHz in a model bench run at tt on a patched copy.

With the one fit of the control path, `signoff sim signoff/koulock.toml model --corner tt` (8096e96, schematic) reads a narrow fc of 2.34 to 2.48 MHz with 51.6 to 52.0 deg and a wide fc of 17.3 to 18.6 MHz with 42.1 to 43.6 deg, against 2.34 to 2.48 MHz with 51.2 to 51.6 deg and 17.2 to 18.4 MHz with 39.6 to 40.8 deg on 842da0a. At low frequency the path's excess delay is tau (1 - a): the single lag read 2.23 ns at channel 2, the second-order fit on the sharp step 1.82 ns, which gives the wide loop about 3 deg back at 18 MHz. Its channel fits read tau 1.14, 1.28 and 1.60 ns, damping 0.615, 0.744 and 0.967 and immediate share -0.176, -0.172 and -0.135 on channels 0, 1 and 2.

### Real-number model

model/ also holds a real-number SystemVerilog module for each block, wired in koulock_model.sv as spice/koulock.spice wires the transistors. It runs in Icarus (the model and step benches) and in Verilator (the logic bench), a few microseconds of loop time in a few seconds. The ring is a phase accumulator advanced every 10 or 20 ps on a table of every band at up to eight vctl points, linear between the points and held at the end points, with the same control doublet as the settling run's oscillator. A `scale` variable multiplies every band, for the logic bench's sweeps. The loop filter is solved in closed form between events, since the pump current is constant over each interval. doc/notes/step-model.md lists the modules and where each parameter comes from.

Icarus takes no array parameters, so koulock_model and ring_model include koulock_parameters.svh themselves, and a bench picks its set by the folder it compiles in. The sets the logic bench uses are written by `make parameters` (benches/parameters.py) from block runs of the schematic at each corner: the ring with its loads in all eight bands at 0.05 and 0.25 V, the window's ends and the three taps, and the pumps, filter, control path and PFD reset at channel 2's code and lock. The narrow pump's halves are taken as the loop sees them, from its net charge over a reference cycle with the feedback 200 ps late and early. The lock indicator's dwell and trip points come from a run of the schematic that presets it, hands it over at 6 % duty and returns it at 50 % (benches/blocks.py, model_values), and its duty shares are the indicator bench's 20 and 42 %. The converter, divider and reference-side delays and the line's values are the plan's, since no short run measures them. The model bench builds the same set at its own corner in CI (below). The out-of-band set is the tt set with every ring frequency times 1.662, which puts 500 MHz outside every band inside the window. doc/notes/model-ring-table.md has the sets' figures. `make model` runs the model alone at channel 2 from tests/cases/model_channel2.svh.

### Relock and the frequency monitor

The model bench also runs the logic around the real-number model at its own corner (benches/relock.py, benches/model_logic/relock_bench.sv). It builds the corner's parameter set with the same runs as `make parameters`, starts the logic warm with each channel's band and code from the bench's calibration written through the register port, and makes the six channel changes, 300 reference cycles each. A change's relock time runs from the control write to the start of the first reference cycle after which the ring's mean frequency over each reference cycle stays within 0.1 % of N times the reference to the end of its record, and a change that has not stayed there for its last 128 cycles fails the bench. The monitor is read four times in lock on each channel. Then, with the loop held open (the model's pumps off) from a fresh lock, the ring is moved exactly 1 % high and low, and the flag is the logic's out_of_window bit or locked falling.

| Figure (model bench, model on the corner's set) | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock to 0.1 %, change 0 to 1, us | 0.160 | 0.064 | 0.128 |
| change 1 to 2, us | 0.128 | 0.128 | 0.096 |
| change 2 to 0, us | 0.128 | 0.128 | 0.192 |
| change 0 to 2, us | 0.096 | 0.128 | 0.160 |
| change 2 to 1, us | 0.064 | 0.064 | 0.096 |
| change 1 to 0, us | 0.160 | 0.160 | 0.160 |
| locked after each change, us | 8.70 to 8.77 | 8.74 to 8.80 | 8.70 to 8.77 |
| monitor count in lock, every channel | 512 | 512 | 512 |
| count with the ring 1 % high and low | 517, 507 | 517, 507 | 517, 507 |
| CPU time of the set's runs and of the logic runs, s | 418, 128 | 394, 128 | 498, 136 |

These come from the model bench in the clean-clone rehearsal of 99bda09, and the relock times are the model's. On transistors the frequency leaves 0.1 % again at the handover, which the model does not show, so a change settles to 0.1 % only after its handover. locked takes a whole monitor gate of 8.19 us after wide falls, so it rises some 8.7 us after each change. The lock times come from the model bench's log, the rest from its printed figures.

## Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an estimate from simulated sensitivities and device noise, never from a transient run. The model bench computes it at 1 GHz, channel 2 (model/noise.py, benches/noise_budget.py).

| Source | Method |
|---|---|
| ring | Each of the six ring nodes counts with its own impulse sensitivity function (ISF) and its own noise current. One transient of the ring with its top loads takes 24 charge kicks of 0.5 fC on each of ring_p (outp), stage1p and stage2p in turn, nine cycles apart, and gives each node's ISF. Each node's noise current comes from .noise at 16 points of the cycle with its driving stage held at the ring's own voltages. outn, stage1n and stage2n count as the node of their stage half a cycle on |
| reference side and delay line | each inverting stage on the reference's rising edge from ref_in to the combined clock, forced to its threshold, output noise over its slew in a line run near lock |
| pump_narrow, pump_reference | .noise at the code and lock voltage, scaled by the share of time the pump is on in lock |
| dividers, retimer, converter, PFD | each inverting stage on the edge's path forced to its threshold, output noise over its slew from a running transient |
| replica_bias, its band select lines, beta_bias through the ring's reference | the replica fed by beta_bias as in the top, beside a copy on a noiseless sink of the same current. The kick run steps vbn, vbpb and the select lines sel0 to sel2 in turn, the others held, for the ring's sensitivity to each. .noise of the sum of the bias nodes, each weighted by its sensitivity, counts their correlation: replica_bias is vbn and vbpb on the noiseless sink, band_select what the select lines add, beta_bias_reference what beta_bias adds through the reference |
| beta_bias through the loads | through the ring's measured sensitivity to its loads' bias |
| loop filter | .noise of the filter at vctl, its resistors' noise |

Each source goes through its own transfer to the output phase in the closed narrow loop of model/linear.py: reference-side sources low-pass with N G / (1 + G), the ring high-pass with 1 / (1 + G), and vctl sources through Kvco/s and 1 / (1 + G). The output phase noise is integrated from 100 kHz to 15 MHz.

outp and outn of a stage are one node half a cycle apart, so the budget kicks one node of each stage. A second kick run on outn, stage1n and stage2n (`python3 -m benches.noise --corner tt --symmetry`) shows it, in a run of its own of 76 to 79 CPU-s that the model bench does not make: after a shift of 180 degrees, each ISF differs from its stage's other node by 3.3, 2.2 and 2.8 % of its rms (output, first and second stage), and the rms differ by 0.2 % at most. The three stages are not alike: the ring's outputs carry ring_to_cmos and output_buffer (52.7 fF a node against 42.8 fF inside), and the first stage, driven by those loaded nodes, swings 0.573 V against the second's 0.602 V. So each stage is kicked.

The reference edge that reaches the narrow PFD is clocked by edge_combiner's pulse 0, which ref_clk starts (the line run finds the pulse: the last combined edge before ref_retimer's rising edge follows tap 0). So the path runs through ref_buffer's two inverters and the combiner's four gates, and none of the line's stages. The budget counts each line stage's six inverting stages once for each line stage before the pulse's tap, and that count is 0 at tt. The line runs with its control forced at 0.38 and 0.42 V, then at the control where tap16 spans one reference period, which stands for lock (0.408 V at tt, 32.04 ns). Its bias sits at that run's values on noiseless sources in the threshold deck.

| Jitter estimate by source, ps rms (noise bench, schematic, tt) | Each ring node its own | Every ring node as ring_p |
|---|---|---|
| ring | 12.41 | 12.57 |
| of which the ring's outputs, stage 1 and stage 2 | 7.26, 7.35, 6.88 | |
| beta_bias through the ring's loads | 3.37 | 3.37 |
| replica_bias | 2.69 | 2.70 |
| pump_narrow | 1.72 | 1.72 |
| loop filter | 1.30 | 1.30 |
| pump_reference | 0.95 | 0.95 |
| ring_to_cmos | 0.59 | 0.44 |
| pfd | 0.56 | 0.55 |
| reference side and delay line | 0.50 | not counted |
| ref_retimer, divider8, tspc_prescaler | 0.27, 0.27, 0.27 | 0.25, 0.24, 0.20 |
| beta_bias through the converter's delay | 0.05 | 0.05 |
| total | 13.39 | 13.52 |
| free-running ring at 1 MHz, dBc/Hz | -85.5 | -85.4 |
| CPU time of the budget's runs, s | 150 to 174 | 75 |

The first column comes from `python3 -m benches.noise --corner tt --symmetry` and from `python3 -m benches.plot_noise`, which gave the same figures, on the schematic of commit 72132e2. The second comes from `python3 -m benches.noise --corner tt` on the schematic of commit 9dd0bd5, which counted every ring node with ring_p's ISF and noise. The stages on the dividers', retimer's, PFD's and converter's paths now take the slower of their rising and falling edges' slews, which moved those rows (doc/notes/noise-edge-slew-both-edges.md). An ISF sample whose kick came during an edge is no longer taken from that edge (doc/notes/noise-kick-across-an-edge.md). The budget's CPU time doubled: the kick run has 72 kicks instead of 24 (85 to 91 s against 36 s), and the line runs take 18 to 29 s. The CPU times come from runs with other work on the machine, and the same run took up to 70 % more CPU time in one bench run than in another. ss_hot and ff_cold were not run with this method. The former method gave 13.77 and 11.43 ps there, with the ring at 12.82 and 10.75 ps.

These figures are of the first ring. On the redesigned ring `python3 -m benches.noise --corner tt` (1bc533f, schematic, estimate) reads 7.92 ps in all: ring 4.64 ps (its three node types 2.63, 2.73 and 2.68), replica_bias 5.95, pump_narrow 1.58, pump_reference 0.93, loop filter 0.88, beta_bias through the loads 0.69, converter 0.62, PFD 0.59, reference side 0.53, prescaler, divider and retimer 0.29 each, with the free-running ring at -94.0 dBc/Hz at 1 MHz and a node charge swing of 121 fC. The replica_bias term is the noise of vbpb, which now tunes the ring. In the clean-clone rehearsal of e80e079 the model bench read 7.93 ps at tt (ring 4.65, replica_bias 5.95), 6.97 ps at ss_hot (ring 4.92, replica_bias 4.00) and 8.31 ps at ff_cold (ring 4.46, replica_bias 6.73), on the bands and codes that the logic stores. The ring bias nodes that the budget steps and the ring nodes that it kicks are named once, at the top of benches/noise_budget.py.

The ring's bias now counts as three entries (doc/notes/noise-ring-bias-from-beta-bias.md). The replica takes its reference from beta_bias as in the top, the kick run steps each of vbn, vbpb and the band select lines with the others held, and .noise of the bias nodes' sum, each weighted by the ring's sensitivity to it, counts their correlation.

| Jitter estimate by source at tt, ps (model bench, schematic) | before (842da0a) | after |
|---|---|---|
| in all | 7.93 | 7.45 |
| ring | 4.65 | 4.62 |
| replica_bias: vbn and vbpb, the select lines following vbpb | 5.95, in power | 4.95, correlated |
| band_select: what the select lines add | not counted | 1.46 |
| beta_bias_reference: beta_bias through the ring's reference | not counted | 1.23 |
| pump_narrow, pump_reference, loop filter | 1.58, 0.93, 0.88 | 1.57, 0.93, 0.88 |
| beta_bias through the loads | 0.69 | 0.69 |
| CPU time of the model bench, of the budget's runs, s | 794, 157 | 877, 184 |

Both columns come from `signoff sim signoff/koulock.toml model --corner tt` on the schematic, the first on 842da0a, the second on 8096e96. The same sum in power reads 5.86 ps, so the correlation of vbn and vbpb takes 0.9 ps off the replica's share.

| Jitter estimate by source, ps (model bench on 8096e96, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| in all | 7.45 | 6.75 | 7.70 |
| ring | 4.62 | 4.88 | 4.51 |
| replica_bias, correlated (in power) | 4.95 (5.86) | 3.36 (3.80) | 5.68 (6.63) |
| band_select | 1.46 | 1.40 | 0.82 |
| beta_bias_reference | 1.23 | 0.50 | 1.49 |
| ring's reference from beta_bias, uA | 20.44 | 21.54 | 20.78 |
| the budget's ring at the calibrated lock voltage, MHz | 1010.1 | 1018.5 | 1014.9 |
| CPU time of the model bench, s | 877 | 821 | 969 |

In the clean-clone rehearsal of e80e079 the model bench read 7.93, 6.97 and 8.31 ps in all with replica_bias 5.95, 4.00 and 6.73 ps in power. The budget's ring holds its bias at the replica fed by beta_bias, while the calibration's lock voltage comes from the ring_loads deck's ideal 20 uA, so the ring runs 1.0 to 1.8 % above 1 GHz in the budget until the ring benches take their reference from beta_bias (design review, D2).

| ISF of each ring node type (noise bench, schematic, tt) | ring outputs | stage 1 | stage 2 |
|---|---|---|---|
| node capacitance, fF | 52.7 | 42.8 | 42.8 |
| swing, V peak to peak | 0.481 | 0.573 | 0.602 |
| q_max, fC | 25.3 | 24.5 | 25.8 |
| ISF rms and mean, normalised to q_max | 0.868, 0.139 | 0.865, 0.115 | 0.844, 0.109 |
| ISF rms weighted by the node's noise over the cycle | 0.920 | 0.903 | 0.888 |
| jitter from the stage's two nodes, ps | 7.26 | 7.35 | 6.88 |

The ring sets the jitter, at about 12.4 ps where the plan allowed it 5 ps (doc/notes/noise-ring-phase-noise.md), and beta_bias reaches the ring through its loads, a path the plan did not carry (doc/notes/noise-beta-bias-loads-the-ring.md). The total meets the specification's 15 ps at tt and misses the 11 ps stretch goal. The phase noise of each source at the output, beside their sum, is in doc/plots/phase_noise_tt.png.

Not counted:

| Source | Why |
|---|---|
| ref_in's own phase noise | outside the IP |
| the line's stages and their bias (dll_pump's nbias and pbias) | off the reference edge's path at tt. Where a capture moved to pulse k, the line's stages would count k times, and the threshold form would overstate their current-starved nodes: one line stage gives 2.1e-28 s^2/Hz against 5.1e-32 s^2/Hz for the whole path at tt |
| output_buffer | drives clk_out outside the loop, so its noise adds to the output unfiltered |
| pump_wide | disabled in narrow lock |
| the converter's keeper pair | it regenerates |

## Step response against the model

The step bench (`python3 -m benches step`, bench step in signoff) runs channel 0 (N = 16, P = 2) in the settling run's form for 1.25 us in one run, started at rest. vctl, the filter's zero node and the oscillator's control lag start at the fitted lock voltage, where the run's oscillator gives the channel's 500 MHz, and the indicator's capacitor starts empty, so wide is low, pump_narrow enabled and pump_wide disabled. divider8 and monitor_divider take the state that an alignment run (the same form with the pumps off at that voltage, 136 ns) has 3 ns before a divider8 edge that ends two cycles of eight prescaler cycles, with the oscillator's phase there. The reference side takes the line run's state at the instant that puts the first retimed edge the rest phase error before that divider8 edge, and the narrow PFD starts idle. The rest phase error is the one at which the narrow pump's net charge a cycle is zero, from the pump charge runs: 10.8, 3.5 and 22.2 ps at tt, ss_hot and ff_cold. A first run of 4.5 ns reads both first edges and moves the oscillator's phase so that divider8's edges keep that error, by 17 to 27 ps, because the line run keeps its record at steps of up to 100 ps (doc/notes/step-run-start-at-rest.md). After eight baseline cycles the reference takes a 0.5 ns phase step, 16 cycles later a 0.2 % frequency step, and the run goes on 16 cycles more.

The real-number model takes the same steps from the same fits, after a run-in of 64 cycles of its own that costs it seconds. Its narrow pump carries the halves as the loop sees them, from the net charge of a reference cycle with the feedback 200 ps late and 200 ps early, because a pulse's current outlasts the PFD's pulse and the pump delivers 10 to 19 % more charge per unit of phase error than its DC current. Each trace is the narrow phase error of each cycle less its own mean over the eight baseline cycles, so a difference in static phase error is a figure of its own and not a failed step. Each step's error is the RMS of the model's deviation less the run's, as a share of the RMS of the run's deviation, over the 15 cycles after the phase step's own cycle and over the 16 cycles from the frequency step on. In the phase step's own cycle the run and the model both read the 0.5 ns input exactly, so that cycle would dilute the error by about the square root of two (doc/notes/step-phase-window.md). The bench fails if the run or the model drifts by 3 ps a cycle or more over the baseline, or is not narrow there.

| Figure (step bench, schematic run against the model) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band, pump code at channel 0 | | 0, 24 | 0, 23 | 0, 25 |
| narrow halves as the loop sees them, up and dn, uA | | 53.8, 52.3 | 40.9, 43.2 | 69.7, 65.0 |
| phase step error, % | at most 20 | 7.6 | 7.9 | 5.5 |
| frequency step error, % | at most 20 | 5.8 | 5.6 | 5.8 |
| static phase error of the run, ps | magnitude at most 200 | 8.3 | 3.9 | 19.4 |
| model less run, static, ps | -100 to 100 | -5.1 | 19.1 | -11.1 |
| drift of the run over the baseline, ps a cycle | magnitude at most 3 | -0.27 | 0.27 | -0.34 |
| wide rose during either step | 0 | 0 | 0 | 0 |
| step run, simulated, us | | 1.253 | 1.253 | 1.253 |
| CPU time of the step run, s | | 654 | 615 | 813 |
| CPU time of the step bench, s | | 993 | 980 | 1304 |

The figures come from `signoff sim signoff/koulock.toml step --corner NAME` on the schematic of commit a0094ad, with other benches beside them on one machine. The same command on the parent commit, whose run started 3 % off lock, was forced wide and came to rest over 36 reference cycles before the phase step, took 1176 CPU-s at tt on that machine, 956 of them for a run of 2.149 us, and read 4.4 and 1.6 % with a drift of 0.91 ps a cycle over a baseline still climbing towards rest. After the phase step the two tt runs' phase errors agree within 3.4 ps, and the step errors read higher now because the baseline means differ by 4.6 ps. The clean-clone rehearsal of 99bda09 had the old run at 1357 to 1642 CPU-s a bench on another machine. The three attempts on the frequency step, made with the phase step at cycle 36 and 52, are in doc/notes/step-model.md.

With the one fit of the control path (doc/notes/osc-control-path-one-fit.md), `signoff sim signoff/koulock.toml step --corner NAME` on the schematic read (tt on e6f53e6, ss_hot and ff_cold on 8096e96, whose step benches are the same):

| Figure (step bench, schematic run against the model) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| control lag at channel 0, ns, damping, immediate share | | 1.14, 0.615, -0.176 | 1.70, 0.657, -0.108 | 0.83, 0.614, -0.133 |
| phase step error, % | at most 20 | 10.65 | 10.13 | 11.20 |
| frequency step error, % | at most 20 | 5.62 | 3.44 | 5.35 |
| model less run, static, ps | -100 to 100 | -7.8 | 9.1 | -3.6 |
| CPU time of the step bench, s | | 862 | 837 | 993 |

against 10.9, 12.0 and 10.5 % and 5.3, 3.3 and 6.0 % with the single lag (README, rehearsal of 9394463). The control path is not what the phase step error is made of: the run and the model both carry the fit, and the model run again against the tt run's record with no lag at all, or with a lag twice as long, read 11.3 and 10.1 %. 87 % of the error's square lies in the three cycles after the phase step, where the model corrects about 10 % more per cycle than the run: the transistor pump at code 62 gives less charge per picosecond of error at 500 ps than at the charge runs' 200 ps (doc/notes/step-error-first-cycles-after-the-phase-step.md).

With the divider dummy node, pump_narrow's switching put -204 nA (tt) and -637 nA (ff_cold) into vctl at channel 0 with no phase error, and the loop cancelled it with a static error of -172 and -529 ps. The follower took those currents to 18 and 48 nA (doc/notes/step-static-phase-channel-0.md). The responses at tt, from attempt 3's run at cycle 52, are in doc/plots/step_tt.png.

## Control logic

The logic (logic/*.sv, synthesisable SystemVerilog on ref_clk) brings koulock up and keeps it locked. A cold start holds the delay line at minimum delay while the bias settles, releases it, calibrates the three channels and acquires the first channel that calibrated. Calibration finds a channel's band by a binary search at the middle tap, then walks down a band at a time, counting each band at the low and high taps, until a band's predicted lock lies at or below the window centre. Of the last two bands counted, the one whose predicted lock lies nearest the centre is stored with a pump code of 12.672 times the mean of its two tap counts over their difference, clamped to 20 to 127, which holds Icp R |Kvco|/f at 0.44 V at any supply. Acquisition applies the stored codes, raises align, presets the indicator with force_wide and waits for wide to rise and fall. A time-out presets vctl to the middle tap and retries, three tries in all. While a channel runs the frequency monitor counts mon_clk over 256 reference cycles, back to back, and locked needs wide low for 64 cycles and a count within 512 +- the window register. A loss of lock (wide high for 128 cycles, or a count out of the window after lock) sets lock_lost and starts acquisition again from the middle tap, so a loop latched with vctl at ground recovers by itself (review S1).

A warm start (warm high through reset) keeps the stored codes and cal_fail, idles with the pumps off, takes band_code and pump_code writes, and acquires on a control write. The loop and step benches and the model bench's relock run start this way. warm must be low at the first reset after power-up. logic/README.md has the details, the bench cases and the reset test.

| State | Outputs | Next |
|---|---|---|
| START | reset values, one cycle | IDLE with warm high, BIAS with warm low |
| BIAS | dll_hold high, pumps off, 64 cycles | LINE |
| LINE | dll_hold low, 128 cycles | CALIBRATION_START of channel 0 |
| CALIBRATION_START | pumps off, align low, psel 2 (P = 4), one cycle | CALIBRATION_WAIT |
| CALIBRATION_WAIT | band and preset from the calibration | next channel of a cold start, then ACQUIRE_ENTER, or IDLE if no channel calibrated |
| ACQUIRE_ENTER | one cycle for the stored codes | ACQUIRE_WAIT |
| ACQUIRE_WAIT | stored codes, align high, pumps on, force_wide for the first cycle, up to 128 cycles | RUN when wide falls after it rose, ACQUIRE_PRESET after a time-out, RUN unwatched after the third try |
| ACQUIRE_PRESET | pumps off, preset at the middle tap, 128 cycles | ACQUIRE_WAIT, next try |
| RUN | monitor gates back to back, lock detector | ACQUIRE_PRESET on a loss of lock when watched |
| IDLE | pumps off, preset off | a command |

### Ports

| Port | Dir | Width | Reset value | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | Reference clock, 32 ns |
| rst_n | in | 1 | | Asynchronous reset, low active, released synchronously inside |
| warm | in | 1 | | Strap, steady while rst_n is low: 0 cold start, 1 logic-only restart. Low at the first reset after power-up |
| mon_clk | in | 1 | | monitor_divider output, asynchronous |
| wide | in | 1 | | Lock indicator output, asynchronous |
| reg_addr | in | 4 | | Register address |
| reg_wdata | in | 8 | | Write data |
| reg_we | in | 1 | | Write strobe, one ref_clk cycle |
| band | out | 3 | 0 | Ring band |
| psel | out | 2 | 2 | P - 2 |
| pump_code | out | 7 | 20 | Pump current code |
| align | out | 1 | 0 | divider8 reload enable |
| dll_hold | out | 1 | 0 | Delay line held at minimum delay |
| force_wide | out | 1 | 0 | Indicator preset, one cycle a try |
| pumps_off | out | 1 | 1 | Both pumps off |
| preset | out | 2 | 0 | vctl preset: off, low, middle, high tap |
| reg_rdata | out | 8 | 0 | Read data of reg_addr, combinational, zero in reset |
| locked | out | 1 | 0 | Lock status |
| lock_lost | out | 1 | 0 | Sticky loss of lock |
| cal_fail | out | 3 | 0 after a cold reset, kept by a warm reset | Calibration failure, one bit a channel |

### Registers

| Register | Address | Bits | Access | Reset |
|---|---|---|---|---|
| control | 0 | channel (1:0), recalibrate (2), override (3) | read/write, a write is a command | 0 |
| status | 1 | locked (0), lock_lost (1), cal_fail (4:2), monitor_timeout (5), channel_error (6), busy (7) | read, a write clears bits 1, 5 and 6 | 0, cal_fail kept by a warm reset |
| window | 2 | monitor window half-width in counts | read/write | 3 |
| count_low | 3 | last monitor count (7:0) | read | 0 |
| count_high | 4 | last monitor count (15:8) | read | 0 |
| band_code 0..2 | 5..7 | stored band (2:0) | read, write under override or in a warm start until its first command | 0 after a cold reset, kept by a warm reset |
| pump_code 0..2 | 8..10 | stored pump code (6:0) | read, write under override or in a warm start until its first command | 20 after a cold reset, kept by a warm reset |
| fault | 11 | acquire_fail (2:0), one bit a channel, out_of_window (3) | read | 0 |

Addresses 12 to 15 read zero and ignore writes.

A control write during start-up or calibration is held, the last one winning, and carried out when calibration ends, because a host that selects its channel soon after reset expects the channel it wrote. A pump code above 127 saturates. That is a band whose |Kvco|/f lies under 0.346 /V, and the narrow bandwidth then falls in proportion. The lowest gain that the osc bench finds inside the window is 0.393 /V at ss_hot (row osc_gain_low, schematic), which asks for code 112, so no band of the schematic ring needs the clamp.

### Logic bench

The logic bench (`python3 -m benches logic`, bench logic in signoff, no corners) closes the logic around the real-number model with the parameter sets fitted at tt, ss_hot and ff_cold. Verilator compiles each set once with the model, the logic and the bench (--binary --timing), and each case runs on its set by plusarg. The reset test runs in Icarus, since Verilator is two-state and can't show an unknown output (doc/notes/logic-bench-verilator.md). Each case checks its own outcome and prints pass or fail. Cases that calibrate a channel compare the stored band and code with the bench's own choice from the set's ring table. The bench prints logic.failures, logic.cases, logic.calibration_failures (the failures among the calibration cases, row logic_calibration) and the reset test's logic.reset_unknowns.

