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

Every analog block is a first-cut transistor schematic in xschem. The loop model (block fits, linear loop, noise budget and a real-number SystemVerilog model of every block, with parameter sets fitted at each corner) is built. The control logic (logic/, SystemVerilog) calibrates, acquires, watches lock and counts the output, and is judged around the model by its own bench and a reset test. The loop bench's settling run co-simulates it with the transistor loop through d_cosim and Verilator, so the logic releases itself from reset, takes its channel's codes through the register port and acquires. Its flow and the layout are not built yet. The design is described in [doc/design.md](doc/design.md), and the reviews of the plan, of the first loop and of the logic's first cut in [doc/design_review.rst](doc/design_review.rst).

## Control logic

The logic runs on ref_clk. After a cold start (warm low through reset) it holds the delay line while the bias settles, releases it, calibrates the three channels (band by a search and a walk to the band whose predicted lock lies nearest the window centre, pump code from the band's two tap counts), and acquires the first channel that calibrated. A control write then selects a channel, which acquires on its stored codes. A warm start (warm high) keeps the stored codes and idles until a control write. While a channel runs the monitor counts mon_clk over 256 reference cycles, 512 in lock, and a loss of lock starts acquisition again from the middle tap. The ports and the state sequence are in doc/design.md (Control logic), and the details, cases and reset test in logic/README.md.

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

Figures below come from the clean-clone `.ci/run` rehearsal of commit 5e1cbaa (this tree less its documents) on 2026-12-23 (`signoff run signoff/koulock.toml`, SIGNOFF OPEN, 48.2 minutes on 8 cores), simulated on the schematic netlists at tt, ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). The model rows come from the loop model and the real-number model fitted at each corner to schematic runs, and the logic rows from the logic around the real-number model. The loop bench's settling run co-simulates the logic (below). No figure comes from an extracted layout. "Worst" is the worst value over the corners that the row names, with the corner where it occurs. Against the rehearsal of b262b04 on the same machine, the osc, pump, dll, indicator and dividers figures and the loop's transistor runs read the same to the digits shown. The settling run, now with the logic in charge, and the step run, now started at rest, read new figures.

### The ring with narrow bands: rehearsal of 04bdf17

The ring was redesigned after the rehearsal of 5e1cbaa (doc/notes/ring-narrow-bands.md, design document, Oscillator). The clean-clone `.ci/run` rehearsal of 04bdf17 on 2026-12-23 ran every bench on the new ring, on the schematic, and ended in SIGNOFF OPEN (exit 0, 58 of 63 spec items, the five flow rows open on signoff/pending, faults 3 of 3 caught) in 4004 s (66.7 minutes) on 8 cores, with the loop bench at 1865 CPU-s at tt. The rehearsal before it, of 3af86d5 (47.0 minutes, loop bench 1422 CPU-s at tt), read the same figures for every bench but the model, which stopped there at ss_hot and ff_cold (doc/notes/ring-redesign-bench-failures.md). The tables further below still hold the first ring's figures from 5e1cbaa wherever this table gives none.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| lock_typical, lock_corners | locked | 1 | 1 | 1 | loop, schematic |
| static_phase_error | at most 200 ps | 11.5 ps | 30.2 ps | 12.6 ps | loop, settling run with the logic |
| power, power_stretch | at most 20 and 12 mW at tt | 10.50 mW | 10.12 mW | 11.50 mW | loop, transistor run |
| model_phase_step, model_frequency_step | at most 20 % | 10.5, 5.8 % | 11.8, 3.7 % | 10.9, 6.0 % | step, run against model |
| narrow_bandwidth_low, _high | 1.5 to 3.1 MHz, every channel | 2.34 to 2.48 MHz | 2.04 to 2.42 MHz | 2.31 to 2.58 MHz | model, charge-run Icp |
| narrow_phase_margin | at least 45 deg | 51.2 deg | 50.8 deg | 49.6 deg | model |
| jitter, jitter_stretch | at most 15 and 11 ps | 7.92 ps | 7.05 ps | 8.12 ps | model noise budget, estimate |
| jitter from the ring and from replica_bias | | 4.64, 5.95 ps | 5.01, 4.08 ps | 4.35, 6.56 ps | model noise budget, estimate |
| relock_time | at most 3 us | 0.128 us | 0.160 us | 0.096 us | model, logic around the real-number model |
| osc_low_end, osc_high_end | at most 500, at least 1000 MHz | 321.0, 1475.5 | 281.0, 1116.9 | 353.5, 1896.9 | osc |
| osc_band_overlap | at least 5 % | 21.3 % | 6.5 % | 41.5 % | osc |
| osc_band_order | at least 2 % | 9.20 % | 9.16 % | 9.26 % | osc |
| osc_gain_low, osc_gain_high | 0.35 to 2.2 /V | 0.475 to 0.820 | 0.393 to 0.663 | 0.504 to 1.046 | osc |
| osc_prescaler_top, osc_divides_at_ground | divides | 1, 1 | 1, 1 | 1, 1 | osc |
| reference_spur | at most -35 dBc | -58.8 dBc | -68.5 dBc | -67.6 dBc | pump |
| wide_duty_narrow_lock | at most 15 % | 7.8 % | 10.6 % | 6.0 % | loop, settling run |
| logic_bench, logic_calibration, logic_reset | no failure | 0 of 32, 0, 0 | | | logic, new parameter sets |

All three faults were caught: band_bits (band bits 0 and 1 swapped at the ring's instances, row osc_band_order), band_search and pump_mirror_fingers. The faults' runs took 1219 s, against 629 s in the rehearsal of 5e1cbaa, since the model bench now runs its charge runs and a second kick run and takes 1012 to 1287 CPU-s a corner.

| Bench CPU time a run, s, rehearsal of 04bdf17 | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 1865 | 1680 | 2200 |
| step | 1313 | 1167 | 1485 |
| model | 1068 | 1012 | 1287 |
| osc | 341 | 327 | 392 |
| pump | 305 | 291 | 347 |
| indicator | 198 | 189 | 201 |
| dividers | 124 | 120 | 132 |
| logic (no corner) | 1827 | | |

### Rows of the specification

| Row | Limit | Worst | Corner | Bench, source | Status |
|---|---|---|---|---|---|
| lock_typical, lock_corners | locked | 1 | every corner | loop, schematic | met |
| static_phase_error | at most 200 ps, at rest | 15.2 ps | ff_cold | loop, settling run with the logic co-simulated | met |
| power | at most 20 mW at tt | 6.89 mW | tt | loop, transistor run | met |
| power_stretch | at most 12 mW at tt, gates nothing | 6.89 mW | tt | loop, transistor run | met |
| model_phase_step | at most 20 %, from the cycle after the step | 7.9 % | ss_hot | step, run from rest against model | met |
| model_frequency_step | at most 20 % | 5.8 % | tt | step, run from rest against model | met after three recorded attempts |
| narrow_bandwidth_low, _high | 1.5 to 3.1 MHz, every channel | 1.94 and 2.30 MHz | ff_cold | model | met |
| narrow_phase_margin | at least 45 deg, every channel | 52.0 deg | ff_cold | model | met |
| jitter | at most 15 ps, estimate | 13.8 ps | ss_hot | model noise budget | met |
| jitter_stretch | at most 11 ps, gates nothing | 13.8 ps | ss_hot | model noise budget | missed at every corner |
| osc_low_end | fmin at most 500 MHz | 463.4 MHz | ff_cold | osc | met |
| osc_high_end | fmax at least 1000 MHz | 1311.7 MHz | ss_hot | osc | met |
| osc_band_overlap | at least 5 % | 30.1 % | tt | osc | met |
| reference_spur | at most -35 dBc | -45.2 dBc | ff_cold | pump | met |
| edge_spacing | at most 200 ps, 16 mismatch samples | 169.7 ps | ss_hot | dll, the rehearsal (ff_cold sample 5 as above) | met |
| relock_time | at most 3 us to 0.1 %, each of six changes | 0.192 us | ff_cold | model, logic around the real-number model | met |
| monitor_count | 511 to 513 in lock, every channel | 512 | every corner | model, logic around the real-number model | met |
| monitor_offset_flag | a 1 % offset flagged, every channel | 1 | every corner | model, logic around the real-number model | met |
| monitor_lock_flag | no flag in lock, every channel | 0 | every corner | model, logic around the real-number model | met |
| logic_bench | no case fails | 0 | no corner | logic, around the model | met |
| logic_bench_cases | at least 6 cases | 32 | no corner | logic | met |
| logic_reset | no output unknown after reset | 0 | no corner | logic, Icarus reset test | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | see the limits file | | | flow | pending: the logic's flow is not built yet |

### The project's own rows

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| osc_channels | at least 3 channels inside the window | 3 | every corner | osc | met |
| osc_gain_low | |Kvco|/f at least 0.35 /V | 0.279 /V | ff_cold | osc | pending: unmet at tt and ff_cold |
| osc_gain_high | |Kvco|/f at most 2.2 /V | 2.38 /V | ss_hot | osc | pending: unmet at ss_hot |
| osc_prescaler_top | prescaler divides at the ring's top | 0 | ff_cold | osc | pending: unmet at ff_cold |
| osc_divides_at_ground | every band divides at vctl = 0 V | 0 | ff_cold | osc | pending: unmet at ff_cold |
| pump_icp_r_low, pump_icp_r_high | 0.40 to 0.48 V | 0.411 and 0.456 V | ss_hot, ff_cold | pump | met |
| pump_mismatch | at most 5 % | 2.67 % | ff_cold | pump | met |
| pump_flatness | at most 10 % | 3.12 % | ff_cold | pump | met |
| pump_pfd_one_pulse | one PFD pulse per input cycle | 1 | every corner | pump | met |
| pump_wide_ratio_low, pump_wide_ratio_high | 7.6 to 8.4 | 7.93 and 7.97 | ff_cold, ss_hot | pump | met |
| pump_narrow_enable | both halves within 10 % 20 ns after enable | 4.01 % | ff_cold | pump | met |
| pump_wide_enable | both halves within 10 % 20 ns after enable | 1.16 % | ff_cold | pump | met |
| pump_dummy_excursion | at most 250 mV at code 127 | 188 mV | ff_cold | pump | met |
| divider_monitor_count | at most 1 | 0.4 | every corner | dividers | met |
| divider_prescaler_speed | divides at 1.6, 2.0, 2.5 GHz | 1 | every corner | dividers | met |
| divider_realign_early, divider_realign_late | -0.1 to 0.1 ns | 0.018 ns | tt | dividers | met |
| divider_flop_copies | at most 100 ps | 1.2 ps | ff_cold | dividers | met |
| indicator_handover_low, indicator_handover_high | 15 to 20 %, 1 % steps | 20 % | every corner | indicator | met |
| indicator_return_low, indicator_return_high | 40 to 45 %, 1 % steps | 42 % | every corner | indicator | met |
| indicator_dwell_low, indicator_dwell_high | 100 to 300 ns | 159.1 and 168.8 ns | ff_cold, tt | indicator | met |
| wide_duty_narrow_lock | at most 15 % | 10.0 % | ss_hot | loop, settling run with the logic co-simulated | met |
| loop_pumps_off_not_corrected | pumps-off run reads not corrected | 0 | every corner | loop, transistor run | met |
| loop_first_charge_low, loop_first_charge_high | first correction's charge 0.75 to 1.25 of Icp times dn less up | 0.948 and 1.162 | ff_cold, ss_hot | loop, transistor run | met |
| step_static_difference_low, _high | model less run static phase error, -100 to 100 ps | 19.1 ps | ss_hot | step | met |
| step_wide_stays_low | wide stays low through both steps | 0 | every corner | step | met |
| static_phase_channel0 | at most 200 ps at channel 0 | 19.4 ps | ff_cold | step, settling-form run from rest | met |
| logic_calibration | no calibration case fails | 0 | no corner | logic, around the model | met |

### The closed loop at channel 2, and the steps at channel 0

| Figure (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code (calibration) | 2, 49 | 6, 85 | 0, 25 |
| handover, us (loop, settling run) | 0.347 | 0.366 | 0.321 |
| static phase error at rest, ps (loop, settling run) | -6.7 | 2.7 | -15.2 |
| drift over the last eight cycles, ps a cycle (loop, settling run) | -0.88 | -1.30 | -0.72 |
| wide PFD duty in narrow lock, % (loop, settling run) | 7.7 | 10.0 | 6.1 |
| reference edges and periods from rst_n's release to force_wide (loop, settling run) | 5, 4.05 | 5, 4.06 | 5, 4.04 |
| locked from the co-simulated logic, and wide low at the end, of 32 edges (loop, settling run) | 0, 21 | 0, 20 | 0, 22 |
| first error, and correction less walk, ps (loop, transistor run) | -176.4, 71.0 | -170.9, 84.6 | -185.9, 69.8 |
| walk with pumps_off, ps a cycle (loop, transistor run) | -0.78 | -1.56 | -8.36 |
| Icp of pump_narrow at the loop's code, uA (loop) | 96.4 | 132.1 | 62.0 |
| first correction's charge over Icp times dn less up (loop, transistor run) | 1.003 | 1.162 | 0.948 |
| power, mW (loop, transistor run) | 6.89 | 7.16 | 7.02 |
| phase step error, frequency step error, % (step, channel 0) | 7.6, 5.8 | 7.9, 5.6 | 5.5, 5.8 |
| baseline drift before the steps, ps a cycle (step, channel 0) | -0.27 | 0.27 | -0.34 |
| static phase error of the run at channel 0, ps (step) | 8.3 | 3.9 | 19.4 |
| narrow fc on channels 0, 1, 2, MHz (model) | 2.20, 2.05, 2.18 | 1.96, 2.03, 2.00 | 1.94, 2.30, 2.25 |
| narrow phase margin on channels 0, 1, 2, deg (model) | 54.8, 54.7, 54.7 | 55.9, 55.6, 56.2 | 52.4, 52.3, 52.0 |
| wide fc on channels 0, 1, 2, MHz (model) | 19.3, 16.8, 18.3 | 16.1, 16.9, 17.0 | 16.8, 19.3, 18.4 |
| jitter estimate at 1 GHz, ps rms (model noise budget) | 13.5 | 13.8 | 11.4 |
| relock to 0.1 %, changes 0 to 1, 1 to 2, 2 to 0, us (model) | 0.160, 0.128, 0.128 | 0.064, 0.128, 0.128 | 0.128, 0.096, 0.192 |
| relock to 0.1 %, changes 0 to 2, 2 to 1, 1 to 0, us (model) | 0.096, 0.064, 0.160 | 0.128, 0.064, 0.160 | 0.160, 0.096, 0.160 |
| monitor count in lock, and at 1 % high and low, every channel (model) | 512, 517, 507 | 512, 517, 507 | 512, 517, 507 |
| bands and pump codes of channels 0, 1, 2 stored by the logic on the fitted set (logic, cold_start) | 0/24, 0/24, 2/49 | 0/24, 2/46, 5/78 | 0/24, 0/24, 0/23 |

The lock transient of the tt settling run is in doc/plots/lock_tt.png, the tuning curves at tt in doc/plots/tuning_tt.png, the phase noise by source at tt in doc/plots/phase_noise_tt.png, and the step responses at tt, run against model, in doc/plots/step_tt.png. The plots come from runs at tt on the schematic netlists: benches.plot_tuning (tuning curves) from bench runs before the dummy follower, benches.plot_noise (noise budget, estimate, each ring node with its own ISF and the reference side counted) from its run on commit 72132e2, the lock transient from the settling run of the clean-clone run of commit 969a59f, and the step responses from the step bench's run at cycle 52 with the follower against the model with the charge-run halves (attempt 3 in doc/notes/step-model.md). They were not redrawn from the rehearsal.

Both planted faults were caught in the rehearsal. pump_mirror_fingers (pump_narrow's output mirror with twice its fingers): the model bench read a narrow bandwidth of 3.64 to 4.34 MHz on every channel at every corner, against 3.1. band_search (the band choice's distance comparison inverted in logic/koulock_calibration.sv): 11 calibration cases failed, cold start at every corner among them (row logic_calibration). logic_bench itself fails without the fault, so the fault names the calibration cases' row.

### CPU time and CI time

Two clean-clone rehearsals of `.ci/run` on the same machine, with up to eight benches side by side: b262b04, the tree before the logic ran in the loop and the step run started at rest, and 5e1cbaa, this tree. The loop bench's CPU time at tt is the machine's yardstick. Wall clock is each bench's longest, read from its run folder's file times.

| Bench | Runs in CI | CPU time a run, s, b262b04 | CPU time a run, s, 5e1cbaa | CPU time in all, s, b262b04 and 5e1cbaa | Longest wall clock, minutes, b262b04 and 5e1cbaa |
|---|---|---|---|---|---|
| loop | 3 corners | 1668 to 2014 (1778 at tt) | 1517 to 1755 (1601 at tt) | 5459, 4872 | 27, 25.1 |
| step | 3 corners | 1403 to 1567 | 973 to 1150 | 4476, 3154 | 38, 28.7 |
| step run alone, and its length | 3 corners | 1106 to 1202, 2.15 us | 610 to 656, 1.25 us | 3491, 1905 | |
| model | 3 corners, and 3 more for the fault | 845 to 959 | 829 to 882 | 2692, 2573 | 15, 12.9 |
| logic | once, and once more for the fault | 1547 | 1464 | 1547, 1464 | 17, 14.9 |
| osc | 3 corners | 178 to 211 | 154 to 196 | 568, 510 | 4, 2.9 |
| pump | 3 corners | 262 to 300 | 237 to 270 | 828, 745 | 5, 4.8 |
| dll | 16 mismatch samples at each of 3 corners | 62 to 217 | 62 to 206 | 3721, 3576 | 4, 4.0 |
| indicator | 3 corners | 168 to 177 | 164 to 171 | 519, 505 | 3, 2.2 |
| dividers | 3 corners | 111 to 119 | 105 to 113 | 342, 329 | 2, 1.5 |
| all benches, once each | | | | 20152, 17728 | |

| Rehearsal | Yardstick, loop bench at tt, CPU-s | `.ci/run`, s | Set-up and rows, s | Faults' four runs, s | Result |
|---|---|---|---|---|---|
| b262b04 | 1778 | 3146 (52.4 minutes) | 2560 | 586 | SIGNOFF OPEN, exit 0 |
| 5e1cbaa | 1601 | 2891 (48.2 minutes) | 2262, the rows 2242 | 629 | SIGNOFF OPEN, exit 0 |
| 01ea0e3 | 1877 | 3422 (57.0 minutes) | 2723, the rows 2703 | 699 | SIGNOFF OPEN, exit 0, every figure as in 5e1cbaa |

The step bench's CPU time fell by 30 % at tt (1506 to 1030 CPU-s) and 27 to 31 % at the other corners, short of the 40 % that its run's length alone would give: its step run fell by 46 %, but the fit, line and block runs stay, and the start at rest adds an alignment run and a first run of about 100 CPU-s. Its wall clock fell from 38 to 28.7 minutes. The loop bench, with the logic now co-simulated in its settling run, took less CPU time than before at every corner: the settling run lasts 1.0 us as before. The rehearsal's co-simulated tt settling deck and the same run with the logic's outputs held by sources (the bench before the change), run again beside each other on one core each with nothing else on the machine, took 539.4 and 507.7 CPU-s, 6.2 % more with the logic (doc/notes/loop-settling-logic-start.md). CI's bench CPU total fell by 12 %. The yardstick itself moved by 10 % between the first two rehearsals and by 17 % between the last two, which differ in documents alone, so the CPU figures carry that much of the machine's load. The bench figures above are those of 5e1cbaa. `.ci/run` stays over the specification's aim of 30 minutes and under the project's 75 (pending row ci_time). On the machine of the rehearsal of 9f89437, where the loop bench took 3403 to 4121 CPU-s a corner and `.ci/run` 88 minutes for the tree before the logic, this tree could take some 100 minutes (48.2 times 3403 over 1601).

Each bench's time-out is set from the slowest rehearsal on record, that of 9f89437 and 627921d on the slower machine, at about three times the bench's longest wall clock there and at most CI's own 120 minutes (doc/notes/ci-bench-time-outs.md). The step bench keeps its 120 minutes, set from its 77 minutes in the rehearsal of 627921d, although its run is shorter now. How earlier trees passed 120 minutes, what was cut and what was tried is in doc/notes/ci-time-over-limit.md.

## Setting up and running

The project needs these tools on the machine: ngspice 45, xschem with the SKY130 kit under $PDK_ROOT, GNU make, Python 3.11, Icarus Verilog, Verilator (the logic's lint, and its co-simulation in the loop bench, built by `make cosim` through ngspice's vlnggen), Yosys (its synthesis check), and signoff, the project's sign-off tool. .ci/run installs Icarus and Verilator from Debian where they are missing. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in [signoff/pending](signoff/pending). The Python packages come from PyPI through `make setup`, which both commands below call.

| Command | What it does |
|---|---|
| `make lock` | the main job: netlists every cell and runs the closed loop at tt through `signoff sim`, about 50 minutes |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench outside signoff, `make model` runs the real-number model alone at channel 2, `make parameters` writes the model's parameter sets in tests/cases from block runs at tt, ss_hot and ff_cold (about 7 minutes on three cores), `make -C logic lint reset synth` lints, reset-tests and synthesises the logic, `make cosim` builds the logic's library for the loop bench's settling run (`make`, `make test` and the bench targets call it), `make loop-full` runs the whole acquisition on transistors at tt (hours of CPU, not run yet), and `make plots` draws the tuning curves, the lock transient, the co-simulated logic's start, the phase noise by source and the step responses into doc/plots. CI runs `.ci/run`, which calls `make setup`, `make netlist`, `make model` and `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells, one xschem schematic and symbol each |
| spice | the levels above the leaf cells: ring_oscillator, delay_line and the koulock top |
| benches | the bench script (`python3 -m benches NAME`) with one module a bench, the plots drawn from a bench's runs, and the modules that the benches share and that import no bench: the ngspice runs (sim), the measurement code (measure), the calibration, the settling-run form with the bench-side behavioural oscillator and the co-simulated logic (settling, settling_logic), the reference side and its line delays (reference), the block runs and fits (blocks), the line and alignment runs (alignment), the noise budget (noise_budget), the parameter sets (parameter_sets), and the logic around the model (relock) with its relock and monitor testbench in benches/model_logic |
| benches/decks | the benches' ngspice deck bodies, with .param for what varies |
| model | the linear loop and noise budget (Python), and a real-number SystemVerilog module for every block |
| logic | the control logic, its bench around the model and its reset test (logic/bench), its wrapper for co-simulation in ngspice (logic/cosim), its README |
| tests | pytest tests of the measurement code and the model, test cases and the generated parameter sets in tests/cases, the planted faults in tests/faults |
| signoff | the configuration, the locked limits and the pending list |
| doc | design document, design review, notes on design failures, plots |
