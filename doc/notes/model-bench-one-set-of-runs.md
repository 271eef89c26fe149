# The model bench: one set of block runs, and a kick run that holds its phases

The model bench fits each channel's blocks for the linear loop and, beside the fits, builds the real-number model's parameter set (benches/parameters.py, corner_values) on a bench of its own. The set made some of the bench's runs a second time. The noise budget's kick run went again at tt, ss_hot and ff_cold, because the period that placed its kicks was that of another deck.

## One set of runs

The set now takes the bench's own result wherever the bench makes the same run, and runs the rest itself:

| Run | Deck | Taken from |
|---|---|---|
| narrow PFD reset pulse at the window centre | model_pfd | the bench's first run (model.reset_pulse) |
| ring table points at the three taps | ring_loads at psel 2 | channel 2's calibration: the middle tap of each band it searched, both outer taps of each band it walked (model.calibration_rings) |

The set starts its table points away from the taps first. It waits for channel 2's calibration only for the tap points, and runs any tap point that the calibration did not measure. A calibration that failed fails the set. Standing alone (`make parameters`, `python3 -m benches parameters`) the set makes every run itself, as before. The set that the bench writes for its logic runs says in its header which runs were the bench's.

Same run means the same deck file less its title line. That was read by comparing every deck of the set's folder with the bench's folder in the before runs below: 7 ring runs and the PFD run at tt and ff_cold, 6 and the PFD run at ss_hot. Those are the only ones. The others differ:

| Set run | Bench run | Difference |
|---|---|---|
| table points at the taps, psel 2 | channels 0 and 1's calibration runs | psel 0 and 1. At tt band 4 at 1.044 V read 777.53 MHz at psel 1 and 777.95 MHz at psel 2, band 1 at 0.756 V 564.09 and 564.17 MHz |
| pump halves, filter, control step at channel 2 | the same blocks in channel 2's fit | the set's lock voltage is the table's own (0.8342 V at tt), the bench's that of its straddling ring runs (0.8338 V) |
| charge runs on time, late and early | channel 2's late and early charge runs | the set's full form (2 settling cycles, 3 measured, 10 ps step) against the loop's (1, 1, 20 ps) |

The repeated runs cost 28.2 CPU-s at ss_hot and 33.7 at ff_cold (read from the before runs' own records, 3.2 to 5.8 CPU-s a run). So the set saves about 30 CPU-s a corner.

## The kick run's period

The kick run places 72 kicks in whole cycles of a period given before it starts, over 648 cycles. A period off by more than 16 in a million moves the last kicks by more than a quarter of their phase spacing. The drift check (schedule_drift) then sends the run again on the least-squares period of its own edges.

The period came from the ring_period run: ring_loads at a 20 ps step, recorded 40 to 52 ns, with the replica bias free. The kick run steps at 10 ps with the replica bias held at its operating values, and there the ring ran 0.16 % faster at tt, 0.31 % faster at ss_hot and 0.19 % slower at ff_cold. The kicks themselves shorten the ring's period too. The ring's mean ISF is positive, so kicks spread over the cycle advance its phase. The kick run's ring ran 999.156, 997.447 and 1002.643 ps before its first kick and 999.134, 997.432 and 1002.613 ps from the first kick to the last (first to last edge) at tt, ss_hot and ff_cold, 1.5 to 3 in 100,000 faster.

The schedule now takes its period from a run of its own (noise.kick_period). It is the kick run's deck with the same step, start and held bias, without the kicks. Each kicked node carries the kicks' mean current instead, 0.5 fC every 27 cycles of 1 GHz (18.5 nA). The period is the straight-line fit of the ring's rising zero crossings from 10 to 40 ns. The run costs 5.0 to 9.1 CPU-s and replaces the ring_period run (4.7 CPU-s at ss_hot, 4.2 at ff_cold).

| Corner | Schedule period of the first run before, ps, from its deck | kick_period run, ps | Kick run's own mean period, first to last edge, ps | Drift before, cycles | Drift after, cycles |
|---|---|---|---|---|---|
| tt | 1000.70 | 999.135 | 999.134 | 1.008, run again | 0.0098 |
| ss_hot | 1000.53 | 997.435 | 997.432 | 1.987, run again | 0.0059 |
| ff_cold | 1000.69 | 1002.615 | 1002.613 | -1.226, run again | 0.0063 |

The drift check reads the least-squares period of the edges. The kicks' phase steps bend the edges by up to 4.6, 5.8 and 6.1 ps about that line at tt, ss_hot and ff_cold, so the check reads a period 14, 7 and 8 in a million short of the first-to-last mean. That, with the kick_period run's 1 to 2 in a million, is the drift after, against 0.0104 cycles allowed. At tt the margin is thin. A run that drifts more still goes again, with a log line, and the drift of every first run is logged.

## Figures before and after

Runs: `python3 -m benches model --corner NAME`, outside signoff on the header that the benches write, on the schematic. Before is commit a87cd96 at every corner. After is commit a86f125 at tt and ss_hot and commit 94dc1fc at ff_cold, which differs from a86f125 in a docstring and in checking a given reset pulse before any run, with no deck or run changed. The bench at tt on 94dc1fc read every figure of its run on a86f125 to the digits printed but its CPU times (cpu_s 1116.7 with the machine busier), and wrote the same parameter set. Each ran with at most two ngspice or vvp runs at once, through a wrapper outside the tree that queues the bench's runs and changes no deck. Every figure is from the model, fitted to schematic runs at the corner.

Every linear loop figure and every fit figure read the same to the digits printed at tt, ss_hot and ff_cold: narrow_bw_mhz, narrow_pm_deg, wide_bw_mhz and wide_pm_deg on each channel, each channel's band, code, lock, gains, pump currents, filter values and control path, pfd_reset_ps, the relock and monitor figures. The parameter set written for the logic runs (logic/koulock_parameters.svh in the bench's folder) holds the same 117 values at all three corners, compared value by value.

| Figure | tt before | tt after | Change, % | ss_hot before | ss_hot after | Change, % |
|---|---|---|---|---|---|---|
| jitter_ps | 7.92456 | 7.92961 | +0.06 | 7.05448 | 7.04506 | -0.13 |
| jitter_ring_ps | 4.64058 | 4.6486 | +0.17 | 5.00886 | 4.99547 | -0.27 |
| jitter_ring_output_ps | 2.71608 | 2.7434 | +1.01 | 2.85809 | 2.80894 | -1.72 |
| jitter_ring_first_ps | 2.69999 | 2.66926 | -1.14 | 2.91599 | 2.93286 | +0.58 |
| jitter_ring_second_ps | 2.62067 | 2.63786 | +0.66 | 2.90121 | 2.90911 | +0.27 |
| jitter_replica_bias_ps | 5.94699 | 5.94743 | +0.01 | 4.07909 | 4.07886 | -0.01 |
| jitter_beta_bias_load_ps | 0.691232 | 0.691751 | +0.08 | 0.381347 | 0.388777 | +1.95 |
| jitter_beta_bias_delay_ps | 0.0515217 | 0.0516241 | +0.20 | 0.0045185 | 0.00452634 | +0.17 |
| jitter_converter_ps | 0.615381 | 0.615175 | -0.03 | 0.691142 | 0.689297 | -0.27 |
| jitter_prescaler_ps | 0.285855 | 0.28574 | -0.04 | 0.423079 | 0.422929 | -0.04 |
| ring_free_1mhz_dbc | -94.0474 | -94.0331 | +0.014 dB | -93.7879 | -93.8116 | -0.024 dB |
| output_1mhz_dbc | -95.2641 | -95.2596 | +0.005 dB | -96.1126 | -96.1231 | -0.011 dB |
| isf_rms_output | 0.798827 | 0.806574 | +0.97 | 0.689653 | 0.682907 | -0.98 |
| isf_rms_first | 0.809287 | 0.80142 | -0.97 | 0.691885 | 0.695121 | +0.47 |
| isf_rms_second | 0.807334 | 0.798645 | -1.08 | 0.70277 | 0.707562 | +0.68 |
| isf_effective_rms_output | 0.775673 | 0.783536 | +1.01 | 0.652373 | 0.641227 | -1.71 |
| isf_effective_rms_first | 0.767745 | 0.758825 | -1.16 | 0.657603 | 0.661472 | +0.59 |
| isf_effective_rms_second | 0.757277 | 0.762398 | +0.68 | 0.663842 | 0.665625 | +0.27 |
| isf_mean_output | 0.288561 | 0.286593 | -0.68 | 0.1872 | 0.179953 | -3.87 |
| isf_mean_first | 0.296947 | 0.296541 | -0.14 | 0.183424 | 0.182186 | -0.68 |
| isf_mean_second | 0.306224 | 0.302943 | -1.07 | 0.192064 | 0.191635 | -0.22 |

At ff_cold (before and after):

| Figure | Before | After | Change, % |
|---|---|---|---|
| jitter_ps | 8.11589 | 8.13008 | +0.17 |
| jitter_ring_ps | 4.35187 | 4.37891 | +0.62 |
| jitter_ring_output_ps | 2.46266 | 2.47619 | +0.55 |
| jitter_ring_first_ps | 2.54545 | 2.5718 | +1.04 |
| jitter_ring_second_ps | 2.52878 | 2.53559 | +0.27 |
| jitter_replica_bias_ps | 6.562 | 6.56159 | -0.01 |
| jitter_beta_bias_load_ps | 0.300311 | 0.301555 | +0.41 |
| jitter_beta_bias_delay_ps | 0.0272648 | 0.0272769 | +0.04 |
| jitter_converter_ps | 0.565471 | 0.564649 | -0.15 |
| jitter_prescaler_ps | 0.205113 | 0.204804 | -0.15 |
| ring_free_1mhz_dbc | -94.4953 | -94.4423 | +0.053 dB |
| output_1mhz_dbc | -94.8545 | -94.8424 | +0.012 dB |
| isf_rms_output, first, second | 0.920221, 0.947782, 0.971455 | 0.924908, 0.952407, 0.974226 | +0.51, +0.49, +0.29 |
| isf_effective_rms_output, first, second | 0.882037, 0.915411, 0.924982 | 0.886867, 0.925079, 0.927461 | +0.55, +1.06, +0.27 |
| isf_mean_output, first, second | 0.403012, 0.434125, 0.451885 | 0.405369, 0.4325, 0.451977 | +0.58, -0.37, +0.02 |

The jitter figures of the pump, pump reference, filter, PFD, divider, retimer and reference side, the q_max figures, line_control_v, reference_pulse and pump_on_duty_pct read the same.

The noise figures are estimates from the kicks, and they moved because the kicks moved. Before, they came from the run again, on a schedule of 999.1297, 997.4317 and 1002.6083 ps at tt, ss_hot and ff_cold. After, they come from the first run, on 999.135, 997.435 and 1002.615 ps. Each kick sits up to 0.003, 0.002 and 0.004 cycles from where it sat. Between the two records each type's ISF samples changed by 5.4 to 7.0 % of the type's rms at tt (16 % at most), by 1.6 to 3.2 % at ss_hot (8.5 % at most) and by 3.6 to 4.6 % at ff_cold (9.7 % at most). That is the scatter of each kick's edge fit at the 10 ps step, and it moves each node type's jitter by up to 1.7 %. The ring's jitter moved by 0.62 % at most and the total by 0.17 %. isf_mean_output moved 3.9 % at ss_hot, beyond 2 %. The mean is about a quarter of the rms there, so the samples' scatter weighs four times as much in it: the change is 1.0 % of the rms. jitter_beta_bias_load_ps goes with the frequency step of the converter's bias step in the same record, so that step read 1.9 % apart at ss_hot. It was not analysed further.

## CPU time

| Corner | cpu_s before | cpu_s after | parameter_set_cpu_s before | after | noise_cpu_s before | after | logic_cpu_s before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 861.9 | 721.0 | 320.8 | 267.1 | 208.7 | 137.3 | 137.4 | 138.0 |
| ss_hot | 914.4 | 957.4 | 312.5 | 360.1 | 295.5 | 218.2 | 124.1 | 189.1 |
| ff_cold | 1013.2 | 1225.9 | 347.9 | 440.3 | 318.7 | 336.0 | 146.9 | 176.6 |

Other benches ran on the machine at the same time, more of them during the after runs. The 113 ngspice runs that both runs of a corner made with the same deck took 628.1 CPU-s before and 761.1 after at ss_hot (21 % more), and 741.2 and 1040.2 at ff_cold (40 % more), so the totals there do not show the saving. The runs that are gone, in the before runs' own records:

| Corner | kicks_again | the set's repeated runs | ring_period | In all | kick_period, added |
|---|---|---|---|---|---|
| ss_hot | 129.3 | 28.2 (7 runs) | 4.7 | 162.2 | 7.3 |
| ff_cold | 87.2 | 33.7 (8 runs) | 4.2 | 125.1 | 9.1 |

The tt runs have no record of each run. There the drop of 141 CPU-s is the run again (about 70 to 80 CPU-s), the repeated runs and the machine's load.

## The planted fault

tests/faults/pump_mirror_fingers.patch was applied to a copy of commit a86f125, then `make netlist`, then `python3 -m benches model --corner tt` (977.8 CPU-s, the same wrapper). narrow_bw_mhz read 4.618, 4.466 and 4.379 MHz on channels 0, 1 and 2, above the specification's 3.1 MHz on every channel. The set took 7 table points and the reset pulse from the bench there too, and the kick run drifted 0.0098 cycles and did not go again.

## The set standing alone

`python3 -m benches parameters --corner tt` on commit 94dc1fc (the same wrapper, 456.7 CPU-s with the machine busy) made all 64 of the set's runs itself and wrote build/parameters/logic_tt.svh. Its 117 values are those of the model bench's set at tt before, value by value. Against the committed tests/cases/logic_tt.svh two values differ in their eleventh and twelfth digits, the control step's fit (RING_CONTROL_FAST_SHARE -0.312753700886 against -0.312753700937, RING_CONTROL_TIME_CONSTANT 1.7019597463e-09 against 1.70195974623e-09), and the set of commit a87cd96 reads the same as this one there. The committed files were not written again.

## Not run

`make parameters` (three corners side by side) was not run. `python3 -m benches.noise --symmetry` was not run. Its kick run keeps the budget's period, now the kick_period run's. The planted fault ran at tt alone.

## Every channel's calibration runs

Once every channel calibrates at the logic's select, P = 4 (doc/notes/calibration-logic-rule.md, The prescaler select), the runs of channels 0 and 1's calibrations are the set's table decks as well. The set now takes the ring runs of all three calibrations (model.given_runs), channel 2's first where two calibrations ran the same band and vctl. `signoff sim signoff/koulock.toml loop model --corner tt` on the schematic took 21 of the set's 56 table points from the calibrations, against 7 before, and the set's own runs took 295 CPU-s against 401 in the rehearsal of f3a93c3 (the machine lighter loaded in the after run). The model bench took 869 CPU-s against 1013. Every figure of the model bench at tt read as before but those of channels 0 and 1, whose lock runs now start from the lock predicted at P = 4 (fourth digit, same note).
