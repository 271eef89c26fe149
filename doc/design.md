# koulock design

koulock multiplies a 31.25 MHz reference by N = 16, 24 or 32 to give 500, 750 or 1000 MHz on SKY130 at 1.8 V. Two loops share one ring oscillator and one filter. A wide loop of about 20 MHz compares the prescaler output with a 250 MHz clock that a delay-locked loop builds from the reference, so acquisition after a channel change takes about a microsecond. Once the wide loop is close, the lock indicator hands the oscillator to a narrow loop of about 2 MHz at the reference, which sets the jitter. Both loops compare edges that passed through copies of the same flop, so they null at the same oscillator phase and the handover does not disturb the phase.

This document follows the blocks as they are built. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. At this stage every figure is from the schematic (xschem netlists with junction areas and estimated wire loads), and there is no model and no layout yet.

## Hierarchy

| Level | File | Contents |
|---|---|---|
| koulock | spice/koulock.spice | every block below, wired as in the block diagram of the README |
| ring_oscillator | spice/ring_oscillator.spice | three delay_cell and replica_bias |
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

The logic that drives the inputs is not built yet. In the loop bench the inputs are held by sources at the values that the sequencer would store for channel 2.

## Oscillator

The ring is three differential delay_cell stages with nfet_01v8_lvt pairs and pfet_01v8_lvt symmetric loads (W 4 um, L 1 um). vctl biases the tuned load devices, so the frequency falls as vctl rises. replica_bias holds the replica stage's low level at vctl with a pfet-input amplifier, which works down to vctl = 0 V. The bands are binary-weighted slices of 1, 2 and 4 pfet_01v8_lvt devices beside the loads, plus one slice that is always on. Each slice's gate is switched between a 20 uA reference bias (vbpb) and vdd, never in series with the signal (see doc/notes/ring-triode-band-slices.md).

ring_to_cmos is an lvt nfet pair with triode loads (320 uA tail), inverters with a high trip point and a cross-coupled pair. output_buffer has its own converter and an inverter chain into 100 fF.

| Figure (osc bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest frequency, MHz | 357.2 | 307.9 | 462.8 |
| highest frequency, MHz | 1774.7 | 1301.5 | 2420.1 |
| smallest band overlap, % | 29.7 | 29.7 | 30.1 |
| |Kvco|/f over every band, 1/V | 0.317 to 2.01 | 0.391 to 2.39 | 0.274 to 1.69 |
| channels with a band inside the window | 3 | 3 | 3 |
| ring current near 1 GHz, mA | 0.550 | 0.633 | 0.343 |
| prescaler divides at the ring's top frequency | yes | yes | no (2.99 GHz) |
| every band divides at vctl = 0 V | yes | yes | from 0.2 V |

These come from `python3 -m benches osc --corner NAME` runs on the final netlists. Each band spans about 3.3 to 1 over the window while adjacent bands lie about 7 % apart, so the gain range is wider than the plan's 0.5 to 1.5 per volt (doc/notes/ring-band-span-hides-swapped-bits.md). The tuning curves at tt are in doc/plots/tuning_tt.png.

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
| worst edge-spacing error, ps | 62.6 | 79.1 | 72.9 |
| reference cycles to lock from minimum delay | 16 | 19 | 13 |
| tap16 static error, ps | 47.7 | 60.4 | 33.7 |
| stage delay range, ns | 1.77 to 7.64 | 2.06 to 7.50 | 1.42 to 7.71 |

## Phase detectors, pumps and filter

pfd is a tri-state detector with a reset delay of 270 ps at tt. An nfet on each flop's master feedback node, gated by the reset, clears the master inside the reset pulse, so the PFD can't fire again while both inputs stay high (doc/notes/pfd-fired-again-at-ff-cold.md). pump_reference forces 2/9 vdd across Rb, two copies of the filter's R, so the unit current is a fixed fraction of vdd over R and Icp R follows vdd. Both pumps are binary slices of that unit, steered between vctl and a mid-supply dummy node. pump_wide cuts its bias while disabled. loop_filter holds C1 as 32 MIM capacitors of 30 um by 30 um and C2 as two of 24.3 um, both returned to vdd, with an lvt transmission gate for Rs and a res_high_po preset divider that draws no current at code 00.

| Figure (pump bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| reference spur, dBc | -53.7 | -55.7 | -53.5 |
| Icp R at code 44, V | 0.433 | 0.411 | 0.456 |
| up and down mismatch, % | 2.14 | 2.36 | 2.67 |
| pump_wide over pump_narrow | 7.96 | 7.97 | 7.93 |
| PFD reset pulse, ps | 270 | 346 | 206 |
| most PFD pulses per cycle, equal 250 MHz inputs | 1 | 1 | 1 |
| Rs path with its gate, Ohm | 744 | 893 | 622 |
| |Kvco|/f at 1 GHz, 1/V | 0.93 | 0.52 | 1.12 |
| pump code chosen for 1 GHz | 47 | 85 | 39 |

These come from `python3 -m benches pump --corner NAME` runs on the schematic netlists with the PFD's master clear in place.

The PFD's reset pulse leaves the planned 200 to 300 ps at ss_hot, because a plain gate delay spans about 1.7 to 1 over the corners. It stays above the pumps' turn-on time at every corner. The spur is taken at the fb offset where the narrow pump's net charge per cycle is zero, found from a line fitted through six trial offsets (doc/notes/pump-null-search.md).

## Lock indicator and bias

beta_bias is a beta multiplier with K = 4 and a res_high_po of W 1 um and L 9.2 um, with a start-up that kicks its pfet gate. Each of its four outputs copies the diode device 1 to 1. lock_indicator charges a 0.45 pF MIM capacitor with 20 uA while up or dn is high. The discharge flows all the time, Ic/5 while wide and 2 Ic/5 while narrow, switched by the indicator's own output, which gives the 20 % and 40 % balance points (doc/notes/indicator-balance-moved-with-capacitor-voltage.md). A Schmitt trigger with low thresholds senses the capacitor.

| Figure (indicator bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| highest duty that hands over, % | 20 | 20 | 20 |
| lowest duty that returns to wide, % | 45 | 45 | 45 |
| dwell at 6 % duty, ns | 169 | 161 | 159 |
| beta_bias output, uA | 19.9 | 21.1 | 20.0 |

## Closed loop

The loop bench (`python3 -m benches loop`, bench loop in signoff) works at channel 2, 1 GHz, in the specification's two-run form, because the whole acquisition on transistors costs far more than 30 minutes a corner.

1. Band and oscillator fit. A binary search over the band code with vctl at the window centre picks the band, as the sequencer will. Six runs of the transistor ring with its own loads (ring_to_cmos, output_buffer, tspc_prescaler) then give f(vctl) around the lock point, at the same 20 ps step limit as the transistor run (20 ps moves the ring frequency by 0.08 % against 10 ps at tt, band 2, 0.81 V). Each run measures from 40 to 52 ns after the ring's kick, once its replica bias has settled (doc/notes/loop-transistor-run-start.md). The pump code is the one that sets Icp R |Kvco|/f to 0.44 V at the fitted gain.
2. Line run. The reference side of the top (ref_buffer, delay_line, edge_combiner, ref_retimer, with both PFDs and divider8 as loads) locks from minimum delay on its own for 0.9 us, beside step 1. Its control voltage is carried into the settling run, so the line starts near lock, and every node over its last period is kept for step 4.
3. Settling run. Every block is on transistors except the ring, converters and prescaler, which become a controlled oscillator (XSPICE d_osc) at f/P with 60 ps edges, fitted to step 1. divider8 and monitor_divider stay on transistors, clocked by that oscillator. The run starts with vctl and the filter's C1 node at the voltage that puts the ring 3 % below 1 GHz, the line control from step 2, and force_wide high for 5 ns. It lasts 1.0 us and shows acquisition, handover and narrow settling (doc/notes/loop-settling-run-too-short.md).
4. Transistor run. Every block is on transistors, and each starts running (doc/notes/loop-transistor-run-start.md). The ring, converters, prescaler and dividers take every node from an alignment run (the whole top with the pumps off, made beside the settling run at the fitted lock voltage), 3 ns before a divider8 edge in steady counting. The reference side takes every node from the line run at the instant that puts the retimed reference edge 200 ps after that divider8 edge, so the feedback leads and the loop must correct it. vctl, C1 and the indicator's capacitor take the settling run's end state. The run lasts ten reference cycles and 5 ns.

The logic is not built yet, so sources hold its outputs at the values that the sequencer would set for channel 2: the band and pump code from steps 1, P = 4, align high, dll_hold and pumps_off low, and the preset off.

The bench calls the loop locked when all of these hold:

| Check | Run | Condition |
|---|---|---|
| handover | settling | wide falls and stays low for at least the last 0.5 us |
| frequency | settling | prescaler frequency times P within 0.1 % of 1 GHz over the last 250 ns |
| phase | settling | narrow PFD phase error over the last eight reference cycles steady within 100 ps and under 1 ns |
| count | transistor | 32 ring cycles and 2 monitor cycles in every divider8 cycle of the last ten reference cycles |
| correction | transistor | the feedback starts leading, vctl rises over the first cycle (the ring slows), and the second phase error lies closer to zero |

static_phase_ps is the mean narrow phase error over the last eight cycles of the settling run, wide_duty_pct the wide PFD's duty over its last 200 ns, and power_mw the mean supply power over the last ten cycles of the transistor run.

## Loop values from the blocks

The plan assumed |Kvco|/f of 1 per volt at the lock point and Icp R of 0.44 V at code 44. The blocks as built give the values below at channel 2, and the bandwidth follows from fc = Icp R |Kvco|/f fref / (2 pi) with the code that the loop bench chooses. These are estimates from block figures, not the loop model, which is not built yet.

| Value at 1 GHz | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| band | 2 | 6 | 1 | pump bench's band search, schematic |
| |Kvco|/f at the lock point, 1/V | 0.93 | 0.52 | 1.12 | pump bench, schematic |
| lock vctl, V | 0.81 | 0.86 | 0.98 | pump bench, schematic |
| pump code | 47 | 85 | 39 | pump bench, schematic |
| Icp R at code 44, V | 0.433 | 0.411 | 0.456 | pump bench, schematic |
| narrow fc, MHz | 2.14 | 2.05 | 2.25 | computed from the rows above |

The loop bench at tt found the same band, a lock voltage of 0.806 V, |Kvco|/f of 0.933 per volt and code 47 from its own fit (`python3 -m benches loop --corner tt`, schematic). Its own band search at the window centre picks band 5 at ss_hot and band 0 at ff_cold, with codes 71 and 25, because it keeps the band whose centre lies nearest 1 GHz. The loop's figures at each corner, from the CI run, are in the README's results.
