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
beta_bias biases the delay line, indicator and converters. pump_reference sets the pump unit current.
```

Every analog block is a first-cut transistor schematic in xschem. The logic, the loop model and the layout are not built yet. The design is described in [doc/design.md](doc/design.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Results

Figures below come from one `.ci/run` on a clean clone (`signoff run signoff/koulock.toml`, 2026-12-20), simulated on the schematic netlists at tt, ss_hot (ss, 1.71 V, 125 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). No figure comes from an extracted layout, and none from the model, which is not built yet. "Worst" is the worst value over the corners that the row names, with the corner where it occurs.

### Rows of the specification

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| osc_low_end | fmin at most 500 MHz | 462.8 MHz | ff_cold | osc | met |
| osc_high_end | fmax at least 1000 MHz | 1301.5 MHz | ss_hot | osc | met |
| osc_band_overlap | at least 5 % | 29.7 % | tt | osc | met |
| reference_spur | at most -35 dBc | -53.5 dBc | ff_cold | pump | met |
| edge_spacing | at most 200 ps, 16 mismatch samples | 159.5 ps | ss_hot | dll | met |
| lock_typical | locked at tt | 1 | tt | loop, settling and transistor runs | met |
| lock_corners | locked at every corner | 1 | every corner | loop, settling and transistor runs | met |
| static_phase_error | at most 200 ps | 137.0 ps | ff_cold | loop, settling run | met |
| power | at most 20 mW at tt | 5.24 mW | tt | loop, transistor run | met |
| power_stretch | at most 12 mW at tt, gates nothing | 5.24 mW | tt | loop, transistor run | met |
| relock_time, narrow_bandwidth_low and _high, narrow_phase_margin, jitter, jitter_stretch, monitor_count, monitor_offset_flag, monitor_lock_flag | see the limits file | | | model | pending: the model is not built yet |
| model_phase_step, model_frequency_step | at most 20 % | | | loop | pending: the step run is not built yet |
| logic_bench, logic_bench_cases, logic_reset | see the limits file | | | logic | pending: the logic is not built yet |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations | see the limits file | | | flow | pending: the logic's flow is not built yet |

### The project's own rows

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| osc_channels | at least 3 channels inside the window | 3 | every corner | osc | met |
| osc_gain_low | |Kvco|/f at least 0.35 /V | 0.274 /V | ff_cold | osc | pending: unmet at tt and ff_cold |
| osc_gain_high | |Kvco|/f at most 2.2 /V | 2.39 /V | ss_hot | osc | pending: unmet at ss_hot |
| osc_prescaler_top | prescaler divides at the ring's top | 0 | ff_cold | osc | pending: unmet at ff_cold |
| osc_divides_at_ground | every band divides at vctl = 0 V | 0 | ff_cold | osc | pending: unmet at ff_cold |
| pump_icp_r_low, pump_icp_r_high | 0.40 to 0.48 V | 0.411 and 0.456 V | ss_hot, ff_cold | pump | met |
| pump_mismatch | at most 5 % | 2.67 % | ff_cold | pump | met |
| pump_flatness | at most 10 % | 3.12 % | ff_cold | pump | met |
| pump_pfd_one_pulse | one PFD pulse per input cycle | 1 | every corner | pump | met |
| pump_wide_ratio_low, pump_wide_ratio_high | 7.6 to 8.4 | 7.93 and 7.97 | ff_cold, ss_hot | pump | met |
| divider_monitor_count | at most 1 | 0.4 | every corner | dividers | met |
| divider_prescaler_speed | divides at 1.6, 2.0, 2.5 GHz | 1 | every corner | dividers | met |
| divider_realign_early, divider_realign_late | -0.1 to 0.1 ns | 0.018 ns | tt | dividers | met |
| divider_flop_copies | at most 100 ps | 1.2 ps | ff_cold | dividers | met |
| indicator_handover_low, indicator_handover_high | 15 to 20 % | 20 % | every corner | indicator | met |
| indicator_return_low, indicator_return_high | 40 to 45 % | 45 % | every corner | indicator | met |
| indicator_dwell_low, indicator_dwell_high | 100 to 300 ns | 159.1 and 168.9 ns | ff_cold, tt | indicator | met |
| wide_duty_narrow_lock | at most 15 % | 10.7 % | ss_hot | loop, settling run | met |

### The closed loop at channel 2

| Figure (loop bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, pump code | 2, 47 | 5, 71 | 0, 25 |
| handover, us (settling run) | 0.217 | 0.293 | 0.208 |
| frequency error over the last 250 ns, ppm (settling run) | -75 | -217 | -44 |
| narrow phase error, mean and spread over the last 8 cycles, ps (settling run) | 16.5, 24.8 | -51.2, 64.2 | 137.0, 15.1 |
| wide PFD duty in narrow lock, % (settling run) | 7.1 | 10.7 | 7.7 |
| ring cycles per divider8 cycle over ten cycles (transistor run) | 32 | 32 | 32 |
| phase error in the first and second cycle, ps (transistor run) | -184, -49 | -171, -41 | -186, -8 |
| power, mW (transistor run) | 5.24 | 5.15 | 5.71 |
| CPU time of the settling run, and of the transistor run with its alignment run, s | 1391, 1149 | 1292, 1047 | 1500, 1359 |

The lock transient of the tt settling run is in doc/plots/lock_tt.png and the tuning curves at tt in doc/plots/tuning_tt.png. In the transistor runs the phase error first moves from the 200 ps offset towards zero and then drifts to between +139 and +220 ps before it turns, because the transistor ring in the top runs about 0.1 % slower than the fitted oscillator at the settling run's end state. In that run the whole spec check took 4598 s and `.ci/run` about 80 minutes (87 minutes in a second run of the same benches), most of it queued behind the 48 DLL mismatch samples, which run first.

## Setting up and running

The project needs these tools on the machine: ngspice 45, xschem with the SKY130 kit under $PDK_ROOT, GNU make, Python 3.11, and signoff, the project's sign-off tool. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that are all listed in [signoff/pending](signoff/pending). The Python packages come from PyPI through `make setup`, which both commands below call.

| Command | What it does |
|---|---|
| `make lock` | the main job: netlists every cell and runs the closed loop at tt through `signoff sim` |
| `make test` | the tests: pytest on the measurement code, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench outside signoff, `make loop-full` runs the whole acquisition on transistors at tt (hours of CPU), and `make plots` draws the tuning curves and the lock transient into doc/plots. CI runs `.ci/run`, which calls `make setup`, `make netlist` and `make test`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells | leaf cells, one xschem schematic and symbol each |
| spice | the levels above the leaf cells: ring_oscillator, delay_line and the koulock top |
| benches | the bench script (`python3 -m benches NAME`), its measurement code and the bench-side behavioural oscillator |
| tests | pytest tests of the measurement code |
| signoff | the configuration, the locked limits and the pending list |
| doc | design document, design review, notes on design failures, plots |
