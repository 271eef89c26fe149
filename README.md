# koulock

koulock is an integer-N clock synthesizer IP for SKY130 at 1.8 V +-5 % and -40 to 125 C. It multiplies a 31.25 MHz reference by N = 16, 24 or 32 to give 500, 750 or 1000 MHz. A delay-locked loop builds a 250 MHz clock from the reference and drives a wide acquisition loop of about 20 MHz, so a channel change settles in about a microsecond. A lock-state indicator then hands the oscillator over to a narrow loop of about 2 MHz at the reference, which sets the jitter.

```
ref_in ─► ref_buffer ─► delay_line (8 dll_stage, taps 0..16) ◄─ dll_detector, dll_pump
                              │ taps
                              ▼
                        edge_combiner ── 250 MHz ──┬──────────────► pfd (wide) ─► pump_wide ──┐
                                                   └► ref_retimer ─► pfd (narrow) ─► pump_narrow ┤
                                                                     ▲                        ▼
ring_oscillator ◄──────────── vctl ◄──────────────── loop_filter (R, Rs switched, C1, C2) ◄──┘
 (3 delay_cell,                                                     ▲
  replica_bias, bands)                                              │ wide
   │          │                                        lock_indicator ◄─ up/dn of pfd (wide)
   │          └► ring_to_cmos ─► tspc_prescaler (/P) ─┬─► pfd (wide)
   │                                                  ├─► divider8 ─► pfd (narrow)
   │                                                  └─► monitor_divider (/4) ─► mon_clk
   └► output_buffer ─► clk_out
beta_bias biases the delay line, indicator, converters and the ring's slice bias. pump_reference sets the pump unit current.
```

Every analog block is a first-cut transistor schematic in xschem. The loop model (block fits, linear loop, noise budget and a real-number SystemVerilog model of every block, with parameter sets fitted at each corner) is built. The control logic (logic/, SystemVerilog) calibrates, acquires, watches lock and counts the output, and is judged around the model by its own bench and a reset test. The loop bench's settling run co-simulates it with the transistor loop through d_cosim and Verilator, so the logic releases itself from reset, takes its channel's codes through the register port and acquires. Its flow runs by flow/run outside CI (flow/README.md), and the bench that hands its figures to signoff's flow rows is not built yet. The ring oscillator core with its replica bias is the one drawn block: layout/ring_oscillator.tcl draws it in Magic, signoff/ring_oscillator.toml checks its DRC, LVS and extraction and holds ring_high_end on it, and every bench that holds the ring simulates its extraction. The other blocks run as schematics. The design is described in [doc/design.md](doc/design.md), and the reviews of the plan, of the first loop, of the logic's first cut, of CI time, of the ring's noise and of the redesigned ring in [doc/design_review.rst](doc/design_review.rst).

## Control logic

The logic runs on ref_clk. After a cold start (warm low through reset) it holds the delay line while the bias settles, releases it, calibrates the three channels (band by a search and a walk to the band whose predicted lock lies nearest the window centre, pump code from the band's two tap counts), and acquires the first channel that calibrated. A control write then selects a channel, which acquires on its stored codes. The stored codes set the narrow loop's bandwidth for the ring's gain at the temperature of their calibration. Codes calibrated at one end of the temperature range and held at the other fail the narrow bandwidth row (under 1.5 MHz after the die heats, over 3.1 MHz after it cools), so recalibrate each channel (a control write with recalibrate set) after the die temperature has moved. A warm start (warm high) keeps the stored codes and idles until a control write. While a channel runs the monitor counts mon_clk over 256 reference cycles, 512 in lock, and a loss of lock starts acquisition again from the middle tap. The ports and the state sequence are in doc/design.md (Control logic), and the details, cases and reset test in logic/README.md.

| Register | Address | Bits | Access |
|---|---|---|---|
| control | 0 | channel (1:0), recalibrate (2), override (3) | read/write, a write is a command |
| status | 1 | locked (0), lock_lost (1), cal_fail (4:2), monitor_timeout (5), channel_error (6), busy (7) | read, a write clears bits 1, 5 and 6 |
| window | 2 | monitor window half-width in counts, 3 after reset | read/write |
| count_low, count_high | 3, 4 | last monitor count | read |
| band_code 0 to 2 | 5 to 7 | stored band | read, write under override or in a warm start until its first command |
| pump_code 0 to 2 | 8 to 10 | stored pump code | read, write under override or in a warm start until its first command |
| fault | 11 | acquire_fail (2:0), out_of_window (3) | read |

## Results

Figures below come from the clean-clone `.ci/run` rehearsal of commit 6134f43 (this tree less its documents) on 2026-12-24: `signoff run signoff/koulock.toml` ended in SIGNOFF OPEN with exit 0, 65 of 70 spec items met and the five flow rows open on signoff/pending, and 3 of 3 planted faults caught, and `signoff run signoff/ring_oscillator.toml` ended in SIGNOFF PASS, in 3615 s on 8 cores. The ring oscillator is the drawn ring: the osc, pump, loop, step and model benches ran its flat extraction with its parallel fingers merged (`make extract`, benches/extraction.py), which signoff matched against the ring's schematic. Every other block ran its schematic netlist. signoff prints such rows as met on the schematic, since most of their blocks are schematics. The benches ran at tt, ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C), and the osc bench also at slow_cold (ss, 1.71 V, -40 C, high R and C) and fast_hot (ff, 1.71 V, 125 C, low R and C). The model rows come from the loop model and the real-number model fitted at each corner to runs of the same mix, and the logic rows from the logic around the real-number model. The loop bench's settling run co-simulates the logic. "Worst" is the worst value over the corners that the row names, with the corner where it occurs. Every transistor bench runs the band and pump code of the benches' calibration, which follows the logic's rule on the monitor's counts at the logic's prescaler select (doc/notes/calibration-logic-rule.md).

The drawn ring runs slower than its schematic: band 7 at the window's bottom reads 1062.8 MHz at ss_hot against 1241.1 MHz on the schematic without wire estimates, so the channels lock in a higher band or at a lower vctl, and the ring draws more current. The design document compares the two figure by figure at each corner (Ring layout, the drawn ring against its schematic).

| Drawn ring (signoff run of signoff/ring_oscillator.toml, same rehearsal, extracted layout) | Figure |
|---|---|
| area, reported | 49,537 um2 (264.89 x 187.01 um) |
| DRC (the kit's KLayout deck, Magic's full rules), LVS, extraction | pass |
| ring_high_end: band 7 at the window's bottom with the top's loads, at tt, ss_hot, ff_cold | 1360.2, 1062.8, 1753.6 MHz, at least 1000 |
| fault ring_contact, one via 2 left out | caught by lvs |

### Rows of the specification

| Row | Limit | Worst | Corner | Bench, source | Status |
|---|---|---|---|---|---|
| lock_typical, lock_corners | locked | 1 | every corner | loop, extracted ring | met |
| static_phase_error | at most 200 ps, at rest | 46.1 ps | ss_hot | loop, settling run with the logic co-simulated | met |
| power | at most 20 mW at tt | 10.35 mW | tt | loop, transistor run | met |
| power_stretch | at most 12 mW at tt, gates nothing | 10.35 mW | tt | loop, transistor run | met |
| model_phase_step | at most 20 %, from the cycle after the step | 9.8 % | tt | step, run from rest against model | met |
| model_frequency_step | at most 20 % | 5.6 % | tt | step, run from rest against model | met |
| narrow_bandwidth_low, _high | 1.5 to 3.1 MHz, every channel, codes calibrated at that corner | 1.72 and 2.39 MHz | ss_hot channel 2, tt channel 0 | model, charge-run Icp | met |
| narrow_phase_margin | at least 45 deg, every channel | 50.3 deg | ff_cold, channel 2 | model | met |
| jitter | at most 15 ps, estimate | 9.42 ps | ff_cold | model noise budget | met |
| jitter_stretch | at most 11 ps, estimate, gates nothing | 9.42 ps | ff_cold | model noise budget | met |
| osc_low_end | fmin at most 500 MHz | 235.5 MHz | ff_cold | osc, extracted ring | met |
| osc_high_end | fmax at least 1000 MHz | 1062.8 MHz | ss_hot | osc, extracted ring | met |
| osc_band_overlap | at least 5 % | 21.3 % | ss_hot | osc, extracted ring | met |
| reference_spur | at most -35 dBc | -55.8 dBc | tt | pump | met |
| edge_spacing | at most 200 ps, 16 mismatch samples a corner | 169.7 ps | ss_hot sample 14 | dll | met |
| relock_time | at most 3 us to 0.1 %, each of six changes | 0.160 us | ss_hot | model, logic around the real-number model, without the handover's step | met |
| monitor_count | 511 to 513 in lock, every channel | 512 | every corner | model, logic around the real-number model | met |
| monitor_offset_flag | a 1 % offset flagged, every channel | 1 | every corner | model, logic around the real-number model | met |
| monitor_lock_flag | no flag in lock, every channel | 0 | every corner | model, logic around the real-number model | met |
| logic_bench | no case fails | 0 | no corner | logic, around the model, in Verilator | met |
| logic_bench_cases | at least 6 cases | 32 | no corner | logic | met |
| logic_reset | no output unknown after reset | 0 | no corner | logic, Icarus reset test | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | see the limits file | | | flow | pending: the logic's flow is not built yet |

### The project's own rows

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| osc_channels | at least 3 channels inside the window | 3 | every corner | osc | met |
| osc_band_order, osc_band_order_typical | each band at least 2 % faster than the band below at the window's centre | 9.44 % | ss_hot | osc | met |
| osc_replica_margin | replica loop phase margin at least 50 deg, both window ends of every band | 64.2 deg | ss_hot, band 0 at 1.06 V | osc | met |
| osc_band_overlap_slow_cold | at least 5 % at ss, 1.71 V, -40 C, high passives | 91.4 % | ss_hot at -40 C | osc | met |
| osc_band_overlap_fast_hot | at least 5 % at ff, 1.71 V, 125 C, low passives | 9.0 % | ff_cold at 125 C and 1.71 V | osc | met |
| osc_replica_margin_slow_cold | at least 50 deg at ss, 1.71 V, -40 C, high passives | 65.2 deg | ss_hot at -40 C, band 1 | osc | met |
| osc_replica_margin_fast_hot | at least 50 deg at ff, 1.71 V, 125 C, low passives | 75.2 deg | ff_cold at 125 C and 1.71 V, band 0 | osc | met |
| osc_gain_low, osc_gain_high | \|Kvco\|/f 0.35 to 2.2 /V | 0.508 and 1.842 /V | ss_hot, ff_cold | osc | met |
| osc_prescaler_top | prescaler divides at the ring's top | 1 | every corner | osc | met |
| osc_divides_at_ground | every band divides at vctl = 0 V | 1 | every corner | osc | met |
| pump_icp_r_low, pump_icp_r_high, pump_icp_r_typical | 0.40 to 0.48 V | 0.411 and 0.456 V | ss_hot, ff_cold | pump | met |
| pump_mismatch | at most 5 % | 2.67 % | ff_cold | pump | met |
| pump_flatness | at most 10 % | 3.12 % | ff_cold | pump | met |
| pump_pfd_one_pulse | one PFD pulse per input cycle | 1 | every corner | pump | met |
| pump_wide_ratio_low, pump_wide_ratio_high | 7.6 to 8.4 | 7.93 and 7.97 | ff_cold, ss_hot | pump | met |
| pump_narrow_enable | both halves within 10 % 20 ns after enable | 3.78 % | ff_cold | pump | met |
| pump_wide_enable | both halves within 10 % 20 ns after enable | 1.58 % | ff_cold | pump | met |
| pump_dummy_excursion | at most 250 mV at code 127 | 186 mV | ff_cold | pump | met |
| divider_monitor_count | at most 1 | 0.4 | every corner | dividers | met |
| divider_prescaler_speed | divides at 1.6, 2.0, 2.5 GHz | 1 | every corner | dividers | met |
| divider_realign_early, divider_realign_late | -0.1 to 0.1 ns | 0.018 ns | tt | dividers | met |
| divider_flop_copies | at most 100 ps | 1.2 ps | ff_cold | dividers | met |
| indicator_handover_low, indicator_handover_high | 15 to 20 %, 1 % steps | 20 % | every corner | indicator | met |
| indicator_return_low, indicator_return_high | 40 to 45 %, 1 % steps | 42 % | every corner | indicator | met |
| indicator_dwell_low, indicator_dwell_high | 100 to 300 ns | 159.2 and 168.8 ns | ff_cold, tt | indicator | met |
| wide_duty_narrow_lock | at most 15 % | 11.0 % | ss_hot | loop, settling run with the logic co-simulated | met |
| loop_pumps_off_not_corrected | pumps-off run reads not corrected | 0 | every corner | loop, transistor run | met |
| loop_first_charge_low, loop_first_charge_high | first correction's charge 0.75 to 1.25 of Icp times dn less up | 0.930 and 0.969 | tt, ff_cold | loop, transistor run | met |
| step_static_difference_low, _high | model less run static phase error, -100 to 100 ps | -2.7 and 20.3 ps | tt, ss_hot | step | met |
| step_wide_stays_low | wide stays low through both steps | 0 | every corner | step | met |
| static_phase_channel0 | at most 200 ps at channel 0 | 17.8 ps | ss_hot | step, settling-form run from rest | met |
| logic_calibration | no calibration case fails | 0 | no corner | logic, around the model | met |

### The closed loop at channel 2, and the steps at channel 0

| Figure (extracted ring, other blocks schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code (calibration) | 6, 45 | 7, 61 | 5, 35 |
| handover, us (loop, settling run) | 0.348 | 0.380 | 0.324 |
| static phase error at rest, ps (loop, settling run) | 21.6 | 46.1 | 8.2 |
| drift over the last eight cycles, ps a cycle (loop, settling run) | 0.27 | 1.21 | -0.03 |
| wide PFD duty in narrow lock, % (loop, settling run) | 8.0 | 11.0 | 6.0 |
| reference edges and periods from rst_n's release to force_wide (loop, settling run) | 5, 4.05 | 5, 4.06 | 5, 4.04 |
| locked from the co-simulated logic, and wide low at the end, of 32 edges (loop, settling run) | 0, 21 | 0, 20 | 0, 21 |
| first error, and correction less walk, ps (loop, transistor run) | -200.3, 69.2 | -199.9, 50.5 | -198.5, 84.2 |
| walk with pumps_off, ps a cycle (loop, transistor run) | -2.88 | -2.82 | 1.01 |
| Icp of pump_narrow at the loop's code, uA (loop) | 88.5 | 94.6 | 86.9 |
| first correction's charge over Icp times dn less up (loop, transistor run) | 0.930 | 0.962 | 0.969 |
| power, mW (loop, transistor run) | 10.35 | 10.23 | 11.19 |
| band and pump code of channel 0 (step) | 2, 40 | 2, 56 | 1, 32 |
| phase step error, frequency step error, % (step, channel 0) | 9.8, 5.6 | 9.6, 3.9 | 9.7, 5.1 |
| baseline drift before the steps, ps a cycle (step, channel 0) | 0.23 | 0.44 | 0.26 |
| static phase error of the run at channel 0, ps (step) | -2.1 | -17.8 | -5.6 |
| bands and pump codes of channels 0, 1, 2 (model) | 2/40, 4/43, 6/45 | 2/56, 5/60, 7/61 | 1/32, 3/33, 5/35 |
| narrow fc on channels 0, 1, 2, MHz (model) | 2.39, 2.29, 2.12 | 2.16, 2.20, 1.72 | 2.36, 2.34, 2.29 |
| narrow phase margin on channels 0, 1, 2, deg (model) | 51.7, 52.0, 52.9 | 53.2, 52.2, 55.5 | 50.6, 50.5, 50.3 |
| wide fc on channels 0, 1, 2, MHz (model) | 17.8, 16.9, 15.8 | 15.9, 16.0, 12.9 | 17.8, 17.6, 17.1 |
| jitter estimate at 1 GHz in all, from the ring and from replica_bias, ps rms (model noise budget) | 8.20, 4.78, 5.85 | 7.35, 5.37, 3.87 | 9.42, 4.45, 7.76 |
| relock to 0.1 %, changes 0 to 1, 1 to 2, 2 to 0, us (model, without the handover's step) | 0.064, 0.064, 0.128 | 0.128, 0.128, 0.160 | 0.096, 0.096, 0.064 |
| relock to 0.1 %, changes 0 to 2, 2 to 1, 1 to 0, us (model, without the handover's step) | 0.064, 0.128, 0.128 | 0.064, 0.160, 0.128 | 0.096, 0.096, 0.096 |
| monitor count in lock, and at 1 % high and low, every channel (model) | 512, 517, 507 | 512, 517, 507 | 512, 517, 507 |

The bands and codes of the model bench are those that the logic stores on the same corner's parameter set (logic bench, cold_start), except channel 2 at ss_hot, where the logic stores code 62 (signoff/pending, calibration_code_rounding). The loop's alignment runs leave the transistor ring 1.4, 0.3 and -0.1 ppm off 1 GHz at tt, ss_hot and ff_cold. The pumps_off runs still walk by -2.9, -2.8 and 1.0 ps a cycle, which this run does not explain, and the lock judge takes the correction less that walk. The static phase error at ss_hot rose from 24.7 to 46.1 ps against the schematic ring of c8de39c, inside 200 ps. The jitter from replica_bias is vbn and vbpb on a noiseless reference, with the band select lines following vbpb. The band select lines (1.68, 1.47 and 1.59 ps) and beta_bias through the ring's reference (0.98, 0.81 and 1.08 ps) are entries of their own. The noise decks hold one delay cell and one replica bias from their schematics (doc/notes/ring-partition.md), while the ring's kicks, its gains to its bias nodes and its lock point come from the drawn ring.

The lock transient of the tt settling run is in doc/plots/lock_tt.png, the co-simulated logic's start in doc/plots/logic_settling_tt.png, the tuning curves at tt in doc/plots/tuning_tt.png, the phase noise by source at tt in doc/plots/phase_noise_tt.png, the step responses at tt, run against model, in doc/plots/step_tt.png, and the drawn ring in doc/plots/ring_layout.png (benches.plot_layout, from the GDS of make layout on 6134f43's tree). The lock transient, the logic's start and the step responses were drawn by benches.plot_lock, benches.plot_logic and benches.plot_step from the tt runs of the loop and step benches in the rehearsal of c8de39c, on the schematic ring, and were not drawn again from the extracted ring. The tuning curves and the phase noise by source (noise budget, estimate, each ring node with its own ISF) come from runs of benches.plot_tuning and benches.plot_noise at tt on the schematic of c898665, also not drawn again. The phase-noise plot leaves out the points where a source's curve reads exactly zero: the budget holds pump_reference's curve at zero at 400 to 800 MHz from the carrier, where its difference of two noise runs falls below zero (doc/notes/phase-noise-plot-zero-points.md).

### Planted faults

| Fault | What it changes | Row it names | Bench and corner | Figure with the fault | Faults' run, s |
|---|---|---|---|---|---|
| band_bits | band bits 0 and 1 swapped at the ring's instances | osc_band_order_typical | osc, tt, extracted ring | smallest band step -19.7 % against at least 2 % | 524 |
| band_search | the band choice's distance comparison inverted in logic/koulock_calibration.sv | logic_calibration | logic, no corner | 11 calibration cases failed | 288 |
| pump_mirror_fingers | pump_narrow's output mirror with twice its fingers | pump_icp_r_typical | pump, tt | Icp R 0.861 V against at most 0.48 V | 356 |
| ring_contact | the via 2 under stage 1's outp leg left out of layout/ring_oscillator.tcl | lvs of signoff/ring_oscillator.toml | layout | stage1p split in two: 41 nets against 40 in `signoff run --only lvs` on a patched copy | 8 |

The faults' run column is each rerun's CPU time, and for ring_contact the faults check's wall clock. All four were caught. band_search names the calibration cases' row, the part of the logic bench that it guards.

### CPU time and CI time

CI's work is held to a budget in yardsticks (design review, C3): user CPU and wall clock of `time bash .ci/run` on 8 cores, over the yardstick, the analysis time of the fixed deck of `../shared/yardstick/run` on a quiet machine just before the run. The budget's first step is 400 yardsticks of user CPU and 80 of wall clock. The levers, what each saved and what was tried are in doc/notes/ci-work-budget.md.

| Rehearsal | Yardstick, s | User CPU, s | User CPU, yardsticks | Wall clock, s | Wall clock, yardsticks | Rows, s | Faults, s | Loop bench at tt, CPU-s |
|---|---|---|---|---|---|---|---|---|
| a87cd96 | 30.5 | 22,600 | 741 | 3381 | 111 | 2251 | 1102 | 1454 |
| f3a93c3 | 32.03 | 20,142 | 629 | 2925 | 91.3 | 2428 | 466 | 1717 |
| e80e079 | 31.44 | 17,191 | 547 | 2389 | 76.0 | 2105 | 266 | 1477 |
| 46c6eb2 | 34.95 before, 32.08 after | 16,496 | 472, or 514 on the later reading | 2281 | 65.3, or 71.1 | 2008 | 250 | 1400 |
| 9394463 | 30.52 before, 30.81 after | 15,561 | 510, or 505 | 2290 | 75.0, or 74.3 | 1960 | 311 | 1174 |
| c8de39c | 37.80 and 34.51 before, 33.21 and 31.64 after | 20,599 | 545 to 651 | 3111 | 82.3 to 98.3 | 2682 | 375 | 1744 |
| 6134f43, this tree, the drawn ring | 37.15 and 35.22 before, 41.02 and 39.92 after | 22,486 | 548 to 638 | 3615 | 88.1 to 102.6 | 2983 | 532 | 1686 |

| Bench, CPU-s, three corners summed | Runs in CI | a87cd96 | f3a93c3 | e80e079 | e80e079 at tt, ss_hot, ff_cold | 46c6eb2 | 9394463 | c8de39c | c8de39c at tt, ss_hot, ff_cold | 6134f43 | 6134f43 at tt, ss_hot, ff_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| loop | 3 corners | 4460 | 5173 | 4455 | 1477, 1370, 1608 | 4223 | 3484 | 5263 | 1744, 1605, 1914 | 5176 | 1686, 1525, 1965 |
| dll | 16 mismatch samples at each of 3 corners | 3460 | 4098 | 3729 | 63 to 209 a sample | 3564 | 3900 | 3767 | 61 to 218 a sample | 4531 | 73 to 245 a sample |
| step | 3 corners | 2930 | 3505 | 3015 | 977, 911, 1126 | 2885 | 2429 | 3835 | 1272, 1152, 1411 | 3370 | 1088, 946, 1336 |
| model | 3 corners | 2890 | 3047 | 2610 | 846, 792, 972 | 2531 | 2357 | 3030 | 1003, 952, 1075 | 3476 | 1117, 1060, 1299 |
| osc | 3 corners | 820 | 953 | 840 | 291, 259, 290 | 845 | 853 | 1126, and 679 at the two crossings | 392, 345, 389, and 325 and 354 at slow_cold and fast_hot | 1536, and 917 at the two crossings | 513, 485, 538, and 447 and 470 at slow_cold and fast_hot |
| pump | 3 corners | 750 | 880 | 794 | 263, 238, 292 | 784 | 810 | 867 | 301, 262, 304 | 1024 | 313, 315, 396 |
| indicator | 3 corners | 520 | 555 | 539 | 182, 173, 184 | 545 | 547 | 607 | 207, 193, 207 | 629 | 209, 206, 214 |
| dividers | 3 corners | 320 | 334 | 335 | 111, 104, 120 | 332 | 331 | 380 | 125, 114, 141 | 401 | 132, 125, 144 |
| logic | once | 1540 | 257 | 249 | | 218 | 207 | 291 |  | 275 |  |
| ring, signoff/ring_oscillator.toml | 3 corners | | | | | | | | | 86 | 25, 27, 33 |
| faults' reruns | band_bits, band_search, pump_mirror_fingers | about 5000 | 1536 | 796 | osc 313, logic 220, pump 263 | 735 | 787 | 873 | osc 370, logic 229, pump 274 | 1168 | osc 524, logic 288, pump 356 |

The clean-clone `.ci/run` of 9394463 ended in SIGNOFF OPEN with exit 0, the same 60 of 65 items and 3 of 3 faults, and read all 1253 bench figures of 46c6eb2 to the digit. Its benches run one program at a time under signoff, since signoff already fills every core, and run a deck once. The yardstick read 30.52 s on the quiet machine before it and 30.81 s after it (37.45 s at a first reading as the machine came quiet), so its user CPU of 15,561 s is 510 or 505 yardsticks, over the budget's 400 and over the later 450, and its wall clock of 2290 s is 75.0 or 74.3 yardsticks, inside 80. The a87cd96 figures come from that tree's CI run as the design review gives them, with the first ring, whose transistor benches ran faster: the redesigned ring took the loop bench at tt to 1865 CPU-s in the rehearsal of 04bdf17. Every core is busy through the rows, so their wall clock is about their CPU time over eight, and the faults follow them one corner each. The load moves the CPU figures: the loop bench ran the same decks in f3a93c3, e80e079 and 46c6eb2, and took 1717, 1477 and 1400 CPU-s at tt, and 1174 in 9394463 with its programs one at a time.

The clean-clone `.ci/run` of c8de39c, whose benches this tree runs, ran the ring as it now stands: fed from beta_bias, with the replica loop's zero, 10 % wider loads and tail, the two osc rows at crossings, the drawn delay cell's checks and the noise budget's new entries. It ended in SIGNOFF OPEN with exit 0, 65 of 70 spec items met with the five flow rows open, and 3 of 3 faults caught. Its 20,599 s of user CPU are 545 to 651 yardsticks on the four readings of the yardstick around it (37.80 and 34.51 s before, 33.21 and 31.64 s on the quiet machine after), over 400 and over 450, and its 3111 s of wall clock 82.3 to 98.3, over 90 on the quiet readings. Neither step of the budget is met (signoff/pending, ci_time). The machine ran slower within that run than the yardstick shows: the delay line's lock run, whose deck did not change, took 97 CPU-s at tt against 69 in the run of 9394463, and the two runs' settling decks at tt, run again side by side on the quiet machine, took 464 and 470 CPU-s against 416 and 739 in their rehearsals (doc/notes/ci-work-budget.md). The two osc runs at crossings added 679 CPU-s. A machine 2.4 times slower than the quiet machine would take about 100 to 120 minutes at this wall clock (82.3 to 98.3 yardsticks of 73 s), against CI's 120.

The clean-clone `.ci/run` of 6134f43, the drawn ring in every bench that holds it, ended in SIGNOFF OPEN with exit 0 for signoff/koulock.toml (65 of 70 spec items, the five flow rows open, 3 of 3 faults) and SIGNOFF PASS for signoff/ring_oscillator.toml (DRC, LVS, extraction, ring_high_end and ring_contact). Its 22,486 s of user CPU are 548 to 638 yardsticks on the four readings around it (37.15 and 35.22 s before, 41.02 and 39.92 s after, none of them on a machine as quiet as 30.5 s), and its 3615 s of wall clock 88.1 to 102.6. The machine was slow all day: the delay line's samples, whose decks did not change, took 4531 CPU-s against 3767 in the run of c8de39c, 20 % more, about as the yardstick moved. The benches that hold the ring (loop, step, model, osc with its crossings, pump) took 15,499 CPU-s against 14,800 for the schematic ring of c8de39c, 5 % more on a machine that ran 20 % slower, with the flat extraction's fingers merged, and the osc bench took 513 CPU-s at tt against 1081 on the unmerged extraction (signoff sim at tt, same tree). Neither step of the budget is met (signoff/pending, ci_time).

Each bench's time-out is set from the slowest rehearsal on record, that of 9f89437 and 627921d on the slower machine, at about three times the bench's longest wall clock there and at most CI's own 120 minutes (doc/notes/ci-bench-time-outs.md). In the rehearsals of e80e079 and 46c6eb2 the longest wall clock of any bench was 26 and 25 minutes (step bench at ff_cold, 1565 and 1481 s), against a time-out of 120. In that of 9394463, with each bench's programs one at a time, it was 22 minutes (loop bench at ff_cold, 1298 s), against 120, in that of c8de39c 32 minutes (loop bench at ff_cold, 1924 s), and in that of 6134f43 33 minutes (loop bench at ff_cold, 1989 s), each against 120. How earlier trees passed 120 minutes, what was cut and what was tried is in doc/notes/ci-time-over-limit.md.

## Setting up and running

The project needs these tools on the machine: ngspice 45, xschem with the SKY130 kit under $PDK_ROOT, GNU make, Python 3.11, Icarus Verilog (the real-number model in the model and step benches, and the logic's reset test), Verilator (the logic's lint, the logic bench's cases, and the logic's co-simulation in the loop bench, built by `make cosim` through ngspice's vlnggen), Yosys (its synthesis check), Magic with the kit's sky130A tech (the layout), and signoff, the project's sign-off tool, which runs the drawn ring's DRC, LVS and extraction with the kit's KLayout deck, Magic and Netgen. .ci/run installs Icarus, Verilator and Magic from Debian where they are missing. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in [signoff/pending](signoff/pending). The Python packages come from PyPI through `make setup`, which both commands below call.

| Command | What it does |
|---|---|
| `make lock` | the main job: netlists every cell, draws and extracts the ring, and runs the closed loop at tt through `signoff sim`. It prints each stage of the loop bench as it ends, with the minutes since the start, and a line every two minutes while a run is quiet, then the loop's figures and signoff's verdict on each loop row, and exits 0 only when every loop row is met. About 30 minutes: 28.2 minutes of wall clock and 28.1 of user CPU in a run of make lock at 556be1b, the extracted ring, beside two other threads, before the two-minute line was added |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench outside signoff, `make model` runs the real-number model alone at channel 2, `make parameters` writes the model's parameter sets in tests/cases from block runs at tt, ss_hot and ff_cold (about 7 minutes on three cores), `make -C logic lint reset synth` lints, reset-tests and synthesises the logic, `make cosim` builds the logic's library for the loop bench's settling run (`make`, `make test` and the bench targets call it), `make loop-full` runs the whole acquisition on transistors at tt (hours of CPU, not run yet), `make osc-crossings` runs the osc bench at four crossings of the specification's ranges into build/crossings (about 330 to 390 CPU-s each), `make plots` draws the tuning curves, the lock transient, the co-simulated logic's start, the phase noise by source the step responses and the ring's layout into doc/plots (the layout plot needs the klayout module in python3), `make layout` draws the ring oscillator in Magic (needs magic), `make layout-check` runs the DRC, LVS and extraction of its two cells alone, `make extract` writes the delay cell's extracted netlist and the ring's, with the ring's parallel fingers merged (benches/extraction.py) as the benches run it, `make drawn-cell` runs three extracted cells in the ring against three schematic cells at tt, ss_hot and ff_cold (about 3 minutes on two cores), and `make drawn-cell-study LOADS=1.1` does the same for the cell with loads and tail 1.1 times as wide, drawn from copies of the netlists (doc/design.md, Delay cell layout). CI runs `.ci/run`, which calls `make setup`, `make netlist`, `make model`, `make layout` and `make test`, whose `make extract` gives the benches outside signoff the ring's extraction.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells, one xschem schematic and symbol each |
| spice | the levels above the leaf cells: ring_oscillator, delay_line and the koulock top |
| flow | the logic's stock OpenROAD flow: its configuration, constraints and the script that starts it |
| layout | the Magic script that draws the ring oscillator: the delay cell, replica_bias and the ring level (`make layout`) |
| benches | the bench script (`python3 -m benches NAME`) with one module a bench, the plots drawn from a bench's runs, and the modules that the benches share and that import no bench: the ngspice runs (sim), the measurement code (measure), the calibration, the settling-run form with the bench-side behavioural oscillator and the co-simulated logic (settling, settling_logic), the reference side and its line delays (reference), the block runs and fits (blocks), the line and alignment runs (alignment), the noise budget (noise_budget), the parameter sets (parameter_sets), and the logic around the model (relock) with its relock and monitor testbench in benches/model_logic |
| benches/decks | the benches' ngspice deck bodies, with .param for what varies |
| model | the linear loop and noise budget (Python), and a real-number SystemVerilog module for every block |
| logic | the control logic, its bench around the model and its reset test (logic/bench), its wrapper for co-simulation in ngspice (logic/cosim), its README |
| tests | pytest tests of the measurement code and the model, test cases and the generated parameter sets in tests/cases, the planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | design document, design review, notes on design failures, plots |
