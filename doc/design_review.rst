Design review
=============

The plan of koulock was reviewed before any circuit was drawn. Each finding below came with a concrete failing case, worked by reading and arithmetic, and the plan was changed to remove it. The last column names the bench figure or run that now guards the case, or says that the part it needs is not built yet (those parts are also listed in ``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In band search the pumps are off, wide stays high and divider8 was reloaded every reference cycle while the monitor counted its divide-by-4 tap. The count then reads 64 for every band from 250 to 625 MHz on channel 0, and Kvco reads zero.
     - serious
     - mon_clk comes from monitor_divider, a free-running divide by 4 of the prescaler that is never reloaded. divider8 reloads only while align and wide are both high.
     - ``dividers.count_error`` at 400, 750 and 1100 MHz with align and wide forced high (row ``divider_monitor_count``), and the logic bench's case ``wide_held_high``, which calibrates every channel with wide held high (row ``logic_calibration``).
   * - R2
     - The wide loop nulled the prescaler edge on the combined edge while the narrow loop nulled divider8's output on the buffered reference. In narrow lock the wide PFD then saw both delays every 4 ns, a duty of 18 to 45 % against a 20 % threshold, and the loops fought.
     - serious
     - The narrow PFD's reference is the combined clock's reference-aligned edge retimed by ref_retimer, a copy of divider8's output flop, so both loops null where the combined edge meets the prescaler edge.
     - ``loop.wide_duty_pct`` in narrow lock at the end of the settling run (row ``wide_duty_narrow_lock``), and ``dividers.flop_copy_mismatch_ps`` (row ``divider_flop_copies``). ``step.wide_rose`` through the phase and frequency steps (row ``step_wide_stays_low``).
   * - R3
     - With vctl on the whole symmetric load, Kvco/f is about 2 per volt, four times the plan's, and the pump code needed falls below the lowest code.
     - serious
     - pfet_01v8_lvt loads with only part of each load tuned by vctl, aiming at 0.5 to 1.5 per volt.
     - ``osc.kvco_min_per_v`` and ``osc.kvco_max_per_v`` at every corner (rows ``osc_gain_low`` and ``osc_gain_high``, the range the pump code covers). The model's narrow bandwidth and phase margin on every channel (rows ``narrow_bandwidth_low``, ``_high`` and ``narrow_phase_margin``).
   * - R4
     - The pump mirrored beta_bias, so Icp R went as 1/(mu R) and reached 1.34 times nominal at ss_hot.
     - serious
     - pump_reference makes k vdd / Rb with Rb matched to R, so Icp R is a fixed fraction of vdd.
     - ``pump.icp_r_v`` at every corner (rows ``pump_icp_r_low`` and ``pump_icp_r_high``).
   * - R5
     - A closed transistor loop costs about 17 CPU-minutes per simulated microsecond, so one corner of acquisition and steps needs 35 to 75 minutes.
     - serious
     - Two runs: a settling run with a behavioural ring and prescaler fitted at the corner, and ten reference cycles on transistors alone started in lock.
     - ``loop.settling_cpu_s``, ``loop.transistor_cpu_s`` and the whole transistor acquisition of ``make loop-full``, recorded in the design document.
   * - R6
     - The ring swings only from vdd to about vctl, so a TSPC prescaler clocked from it does not divide.
     - serious
     - ring_to_cmos drives the prescaler. The osc bench loads the ring with ring_to_cmos, the prescaler and output_buffer.
     - ``osc.prescaler_divides`` at the ring's highest frequency (row ``osc_prescaler_top``) and ``dividers.prescaler_fmax_ok`` (row ``divider_prescaler_speed``).
   * - R7
     - A capacitor charged and discharged by fixed currents balances at one duty, so the indicator had one threshold and any duty above 20 % in narrow lock returned it to wide.
     - serious
     - The discharge current is switched by the indicator's own output, giving 20 % for handover and 40 % for return.
     - ``indicator.handover_duty_pct``, ``indicator.return_duty_pct`` and ``indicator.dwell_ns`` from a duty sweep in both states (rows ``indicator_handover_low`` and ``_high``, ``indicator_return_low`` and ``_high``, ``indicator_dwell_low`` and ``_high``).
   * - R8
     - The logic's locked needs a full 256-cycle monitor window, 8.2 us after counting starts, longer than any transistor run.
     - minor
     - The loop bench judges lock from the measured phase and frequency error.
     - ``loop.locked``. The logic's own locked output is checked in the logic bench around the model (cases ``cold_start``, ``channel_changes``).
   * - R9
     - The spur was taken from the peak vctl ripple (-28 to -34 dBc) where the fundamental gives about -68 dBc, and the power table was wrong.
     - minor
     - spur_dbc comes from the fundamental of the ripple at the reference frequency. The power budget is 10 mW with pump_wide off in narrow mode.
     - ``pump.spur_dbc`` and ``loop.power_mw``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - During a channel change the wide pump can pull vctl towards 0 V. If the ring there outruns the prescaler, missing prescaler edges look like a slow oscillator, up stays on and the loop latches at ground.
     - serious
     - The ring and prescaler are designed to oscillate and divide down to vctl = 0 V in every band. The sequencer's acquisition time-out, which presets vctl and retries, comes with the logic.
     - ``osc.ground_oscillates`` and ``osc.prescaler_divides`` at every corner (rows ``osc_divides_at_ground`` and ``osc_prescaler_top``). The logic bench's cases ``acquisition_stall`` (retry from the middle tap), ``acquisition_stall_never`` (acquire_fail after three tries) and ``latch_recovery`` (vctl pulled to ground in lock) on the fitted sets.
   * - S2
     - A binary search that keeps the last band below the target can store a band whose lock voltage lies outside the vctl window, although the next band would lock near the middle.
     - serious
     - After the search the logic compares the two bands on either side of the target and stores the one whose predicted lock voltage is nearest the window's centre.
     - ``osc.channels_in_window`` (row ``osc_channels``) shows that every channel has a band inside the window. The band choice is judged by the logic bench's cases ``cold_start`` at every corner's set and ``band_step_sweep_100`` to ``_112``, which sweep the target across a whole band step (row ``logic_calibration``, fault ``band_search``).
   * - S3
     - divider8 reloaded while align was high, and the logic dropped align at handover. After a slip of one prescaler cycle in narrow lock, wide returns but divider8 is not realigned, and the loops fight.
     - serious
     - divider8 reloads while align AND wide are high, gated in divider8 itself, and the logic keeps align high after acquisition.
     - ``dividers.realign_error_ns`` with align and wide high (rows ``divider_realign_early`` and ``divider_realign_late``), and the logic bench's case ``prescaler_slip``, which drops one prescaler cycle in narrow lock. It passes on every set, with wide rising 4 reference cycles after the slip, since the sets take the indicator's trip points from the schematic. With the plan's thresholds in the sets it failed on tt and ss_hot (doc/notes/logic-prescaler-slip-indicator-thresholds.md).

Review of the first loop
------------------------

The landed loop, every leaf cell on first-cut transistors and locked at the three corners in the two-run form, was read again as a design review: schematics through their netlists, benches, notes and the CI run's figures. Two short decks confirmed T1 and cleared the pump's compliance at high codes.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A disabled pump pulled its pfet mirror gate to vdd, and only the small copy branch pulled it back. After enable the source half of pump_wide stayed off for about 0.6 us while the sink half was on within 1 ns, so the wide PFD's reset overlap sank charge unopposed and pulled vctl towards the latch region of S1 after every acquisition. pump_narrow did the same after pumps_off fell.
     - serious
     - A disabled pump keeps its mirrors biased and conducting and steers both halves into its dummy node, where they cancel (doc/notes/pump-enable-transient.md).
     - ``pump.narrow_enable_error_pct`` and ``pump.wide_enable_error_pct``, 20 ns after enable at the loop's code (rows ``pump_narrow_enable`` and ``pump_wide_enable``), and the loop bench's settling run, which starts with pump_wide disabled and wide low and is then forced wide.
   * - T2
     - static_phase_ps came from a settling run that still moved: at ss_hot -217 ppm is 6.9 ps a reference cycle, so its -51 ps mean was a snapshot, and the bench accepted a 100 ps spread as settled.
     - serious
     - The loop bench judges lock at rest (narrow phase drift under 3 ps a reference cycle over the last eight cycles) and static_phase_ps is the mean over those cycles. The pump bench prints its null at the loop's own band and code.
     - ``loop.locked`` and ``loop.static_phase_ps`` at every corner (rows ``lock_corners`` and ``static_phase_error``), ``pump.null_ps``, and doc/notes/loop-static-phase-error.md for the ff_cold error.
   * - T3
     - The ten-cycle transistor run could not fail: the transistor ring ran 0.1 % slower than the fitted oscillator, so the walk alone brought the second phase error closer to zero, and any rise of vctl passed, so a dead pump passed.
     - serious
     - The run starts where the top's own ring runs at 1 GHz, demands a correction larger than the walk, and judges the pump by the charge of its first correction through a zero-volt source at the pump output. The same ten cycles with pumps_off high run beside it.
     - ``loop.correction_right`` within ``loop.locked``, ``loop.pumps_off_corrected`` (row ``loop_pumps_off_not_corrected``, 0 at every corner) and ``loop.charge_ratio`` (rows ``loop_first_charge_low`` and ``_high``). With pump_narrow's divider dummy node the charge missed at every corner (1.35, 0.72 and 2.54 at tt, ss_hot and ff_cold). With its dummy node following vctl and the charge asked at the pump's own Icp, loop bench runs on the schematic read 1.01, 1.22 and 0.95 (doc/notes/loop-first-correction-charge.md).
   * - T4
     - Each ring band spans 3.3 to 1 over the vctl window, so \|Kvco\|/f runs from 0.27 to 2.39 per volt, the top band reaches 2.99 GHz at ff_cold where the prescaler fails, and two swapped band bits still leave 11.8 % overlap.
     - serious
     - Bands set by the band slices, biased by vbpb, which carries vctl's share through a source-degenerated tuning current, so every band spans the same ratio (1.49 to 1.64 to 1 at tt). The replica holds a fixed low level, and the ring is sized 8 % slow so that band 7 at vctl 0 V stays below the prescaler's limit at ff_cold (doc/notes/ring-narrow-bands.md). The bands step 9 to 31 % apart where the plan asked about 12 %, because the ring runs 1.7 times faster at ff_cold than at ss_hot and the bands must cover 4.7 to 1.
     - Rows ``osc_gain_low``, ``osc_gain_high``, ``osc_prescaler_top``, ``osc_divides_at_ground`` and the new ``osc_band_order`` (smallest step between consecutive codes at the window's centre, at least 2 %), osc bench on the schematic: \|Kvco\|/f 0.393 to 1.045 per volt over every corner, band 7 at vctl 0 V 1215 to 2085 MHz, every band dividing at vctl 0 V, steps of at least 9.16 %. The fault ``band_bits`` (bits 0 and 1 swapped at the ring's instances) read -18.7 % at tt on a patched copy. The drawn ring follows.
   * - T5
     - CI took 99 minutes, with the loop queued behind 48 delay-line samples of 380 CPU-s each.
     - serious
     - The locked rows stand longest run first. Each delay-line sample finds the control where the line spans one period from two forced one-period runs and runs 20 periods from there (16 to settle, 4 measured), while the lock from minimum delay stays in the nominal run. A line started from rest needs those 16 periods while its bias recovers (doc/notes/dll-line-start-settling.md), so a sample takes 220 to 370 CPU-s, not the planned 100.
     - The CI time of a clean-clone run, recorded with each bench's CPU time in the README: about 87 minutes, still over the aim of 75 (pending row ``ci_time``).
   * - T6
     - The osc, pump and loop benches picked bands by three rules and clamped the pump code two ways, so the spur at ss_hot was measured on another band and code than the loop ran.
     - minor
     - One band choice (the logic's, nearest the window's centre) and one pump-code function fed the secant gain between the low and high taps, in benches/calibration.py, serve every bench.
     - tests/test_calibration.py, and the same band and code printed by the osc, pump and loop benches.
   * - T7
     - The indicator's duty sweep stepped 5 %, so a balance point anywhere from 20 to 25 % read 20.
     - minor
     - The sweep steps 1 % between the last two coarse duties around each threshold.
     - ``indicator.handover_duty_pct`` and ``indicator.return_duty_pct`` (20 and 42 % at every corner, indicator bench on the schematic).
   * - T8
     - pump_wide's dummy node had the narrow pump's divider and capacitor for eight times the current, and ran from 0.86 to 1.67 V within 240 ns of one-sided pulses at code 127.
     - minor
     - A class AB follower holds the dummy node (doc/notes/pump-wide-dummy-node.md).
     - ``pump.dummy_excursion_mv`` over 250 one-sided pulses at code 127 (row ``pump_dummy_excursion``).
   * - T9
     - vctl moves the tuned loads at once but the tail current follows through the replica amplifier, and no model carried that path.
     - serious
     - The osc bench measures the ring's response to a 20 mV vctl step at the lock point. It is a fast doublet of 4 to 13 ns with an immediate share slightly above one, so it adds a few degrees of lead at the wide loop's crossover rather than lag (doc/notes/osc-control-path-response.md). The settling run's oscillator and the model carry it.
     - ``osc.control_time_constant_ns`` and ``osc.control_fast_share`` at every corner, and the wide loop's phase margin from the model bench.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Id
     - Failing case
     - Fix and run
   * - V1
     - Moving static_phase_error to a bench not yet built would fail CI at once.
     - The row stays on the loop bench, judged at rest (T2).
   * - V2
     - The step bench on transistors alone takes over an hour a corner.
     - The step bench runs in the settling run's form, and the delay line's samples run about ten periods (T5).
   * - V3
     - The logic from reset spends 6 us in start-up and 43 us a channel in calibration, so it can't start a settling run.
     - A warm input skips start-up and calibration and keeps the stored codes (logic bench cases ``warm_start`` and ``warm_reset_codes``).
   * - V4
     - A step error from raw phase errors counts a static difference as a failed step.
     - Each trace is a deviation from its own rest mean, and the static difference is a figure of its own (``step.static_phase_difference_ps``).
   * - V5
     - A vctl step read 30 ns after the pulse is a fifth of the pulse's, so a correct pump fails.
     - The pump is judged by the charge of its first correction (T3).

Review of the logic's first cut
-------------------------------

The first cut of the logic, its bench around the real-number model and the step bench's judge were read as a design review. Each finding came with a failing case, and each repair with a bench case that fails without it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - lock_lost was set by every channel write and recalibration, because locked fell as soon as the sequencer left RUN. A write of channel 1 after lock on channel 0 set the sticky bit with no loss of lock.
     - serious
     - lock_lost is set only in RUN while locked, when wide rises or a count leaves the window.
     - Logic bench ``channel_changes`` reads lock_lost 0 after each of the six changes (1 after the first change on the first cut), ``wide_in_lock`` reads it set.
   * - L2
     - Every reset cleared the stored codes and cal_fail, so after a warm reset a channel write acquired on band 0 at code 20 and a channel that failed calibration became selectable.
     - serious
     - The codes and cal_fail have a reset of their own that only a cold reset (rst_n low with warm low) asserts.
     - Logic bench ``warm_reset_codes`` and ``warm_reset_failed`` (cal_fail read 000 after the warm reset on the first cut), and the reset test's read-back after each cold and warm release.
   * - L3
     - The step bench's phase window started at the step, where run and model both read the 0.5 ns input exactly. A model with 0.8 or 1.25 times the run's pump current read 19.4 and 18.4 % and met the 20 % row.
     - serious
     - The phase window starts at the first cycle after the step.
     - tests/test_step.py: the same two loops read 35.4 and 33.5 % against the nominal, the nominal 0 %. ``step.phase_step_error_pct`` at tt read 4.36 % with the new window, 2.48 % with the old (doc/notes/step-phase-window.md).
   * - L4
     - The parameter sets were not the fits: a straight-line ring with a band ratio of 1.12 and a 1 ns control lag, where the schematic's bands step 3.8 to 7.8 % and the control path is a lead doublet of about 4 ns. Below the fitted band the ring model's power gave an infinite frequency under Icarus.
     - serious
     - A ring table of every band at seven vctl points, held at its ends. ``make parameters`` writes one set a corner from that corner's block runs, and the model bench builds its own in CI.
     - tests/test_parameters.py, and the logic bench's cases on the tt, ss_hot and ff_cold sets (doc/notes/model-ring-table.md).
   * - L5
     - A control write during calibration was dropped without a flag. The acquisition failure bit lay in a register the map lacked. After a loss of lock in RUN nothing recovered a loop latched with vctl at ground. The pump code saturates at 127 below 0.346 /V with no stated bandwidth.
     - serious
     - The write is held and carried out when calibration ends. Register 11 is in the map. A loss of lock in a watched run acquires again from the middle tap. Code 127 at the lowest gain inside the window gives 1.88 MHz (doc/design.md, Control logic).
     - Logic bench ``control_in_calibration`` (channel 2 ran where channel 1 was written on the first cut) and ``latch_recovery`` (no new acquisition within 3000 cycles on the first cut).
   * - L6
     - The band search at the middle tap kept the nearer of the two bands around the target there, while the window centre lies at 39/256 of the tap span, so a lower band could lie nearer the centre.
     - serious
     - After the search the calibration walks down a band at a time until a band's predicted lock lies at or below the centre.
     - Logic bench ``cold_start``, ``wide_held_high`` and ``band_step_sweep_106`` and ``_109``, which stored the band above on the first cut (row ``logic_calibration``, fault ``band_search``).
   * - L7
     - The monitor merged two gates when mon_clk returned mid-gate and read 616.
     - minor
     - The gate crosses to mon_clk as a two-bit Gray-coded phase, so each gate starts a new count.
     - Logic bench ``stopped_mon_clk`` reads 512 as its first count after mon_clk returns.

Review of CI time
-----------------

The clean-clone CI rehearsals were read for the chain that sets CI's time.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The step bench's run started 3 % off lock, was forced wide so that divider8 aligned, and came to rest over 36 reference cycles (1.15 us) before the phase step, 2.15 us in all. It took 1100 to 1320 CPU-s of a bench of 1357 to 1642 CPU-s in the last rehearsals and set CI's floor, so a slower machine could take CI past its 120 minutes. Its baseline still crept by 0.91 ps a cycle at tt.
     - serious
     - The run starts at rest: vctl, the filter's zero node and the oscillator's control lag at the fitted lock voltage, wide low, the reference side from the line run, divider8 and monitor_divider from a settling-form alignment run with the pumps off, the narrow PFD idle, and divider8's first edge the rest phase error after the first retimed edge, placed by a first run of 4.5 ns. Eight baseline cycles, then the two steps, 1.25 us in all (doc/notes/step-run-start-at-rest.md).
     - ``step.run_baseline_drift_ps`` (the bench fails over 3 ps a cycle), ``step.step_run_us`` and ``step.step_run_cpu_s``, and every row of the step bench. ``signoff sim signoff/koulock.toml step`` on the schematic of a0094ad, on one machine: drift -0.27, 0.27 and -0.34 ps a cycle and step runs of 1.25 us in 654, 615 and 813 CPU-s at tt, ss_hot and ff_cold, against 0.91 ps a cycle and 956 CPU-s for the 2.15 us run at tt before the change, and benches of 993, 980 and 1304 CPU-s against 1176. Every step row held at every corner.

Review of the ring's noise
--------------------------

The noise budget of the first loop was read against the plan's jitter budget.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The ring gave 12.6 of the budget's 13.5 ps at tt against the plan's 5 ps, on 0.54 mA at 1 GHz with a node charge swing of 20.6 fC, so the stretch row's 11 ps was out of reach at every corner.
     - serious
     - The redesigned ring runs on about 2.2 mA at 1 GHz with pairs of W 76 um, so its nodes swing about 121 fC. Each ring node counts with its own ISF and noise. The bias that now tunes the ring was the next source (22 ps at tt on its first cut): its reference is filtered twice and its mirrors degenerated (doc/notes/ring-narrow-bands.md).
     - Rows ``jitter`` and ``jitter_stretch`` (model noise budget) and ``power_stretch`` (loop bench). ``python3 -m benches.noise --corner tt`` on the schematic: ring 4.64 ps, replica_bias 5.95 ps, 7.92 ps in all, free-running ring -94.0 dBc/Hz at 1 MHz against -85.4 before.


Review of the redesigned ring, before it is drawn
--------------------------------------------------

The redesigned ring, its bias, the noise budget, the model's pump gain and the osc bench were read against the plan, with small decks on the kit's models (the bias over vctl at the three corners and three crossings, the replica loop's gain by series injection, the ring in the calibration form with and without its wire loads and with its reference from beta_bias, and one .noise run of the bias). A clean-clone CI run of a87cd96 and the waveforms of its settling runs were read, and the logic's stored codes on each corner's set were compared with the codes that the transistor benches use.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Band 7 at the window's bottom reads 1116.9 MHz at ss_hot with the 15 fF wire loads and 1157.5 MHz without them, so channel 2 survives only if extraction costs under 13.6 %, where an extracted ring runs at 0.45 to 0.8 of its bare schematic.
     - serious
     - One delay cell drawn and extracted first, the ring sized from its ratio of extracted to schematic frequency at the three corners.
     - The delay cell is drawn by layout/ring_oscillator.tcl from the schematic's sizes, and make test runs its DRC, LVS and extraction. make drawn-cell on the cell as first drawn read band 7 at the window's bottom at ss_hot at 1052.1 MHz extracted, 0.942 of the schematic, 5.2 % over 1000 MHz. Loads and tail are now 10 % wider in delay_cell and replica_bias, and make drawn-cell on the resized cell (773e818, 174 CPU-s) reads 1127.5 MHz there, 12.8 % over 1000 MHz, with 0.87 to 0.95 of the schematic over 13 points (design document, Delay cell layout). The whole ring's layout is not built (signoff/pending, ring_layout).
   * - D2
     - Every ring bench feeds the ring an ideal 20 uA where the top feeds it from beta_bias, whose current spans 13.9 to 31.7 uA over the crossings. At ss, 1.71 V, 125 C, low R, bands 0 and 1 overlap by 0.8 % against 5 %.
     - serious
     - The ring benches take the reference from beta_bias, and the bands get overlap for the reference's spread.
     - benches/decks/ring_loads.sp feeds the ring and the converters from beta_bias as the top does, and the fixed part of vbpb is eight times the reference in place of twelve (doc/notes/ring-bands-overlap-with-beta-bias.md). osc_band_overlap reads 54.8, 23.9 and 89.8 % at tt, ss_hot and ff_cold, and the rows osc_band_overlap_slow_cold and osc_band_overlap_fast_hot read 103.8 and 9.44 % (clean-clone rehearsal of beb80ec, schematic; design document, the ring before and after). make osc-crossings on the ring before its resize read 100.3, 9.32, 14.8 and 106.8 % at its four crossings, where ring_to_cmos stops the bench at both passives' crossings (signoff/pending, ring_converter_crossings).
   * - D3
     - The replica loop has 28 to 45 deg of phase margin, and each vctl step or band switch rings at 130 to 190 MHz.
     - minor
     - Compensation to at least 50 deg at every corner and band, the margin printed by the osc bench.
     - RZERO (about 0.4 kOhm) between the amplifier and the delay cells' tails gives the replica loop a zero (doc/notes/replica-loop-phase-margin.md). The osc bench measures the loop on its own copy of replica_bias, broken at MRTAIL's gate, at both ends of every band, and the rows osc_replica_margin (three corners) and osc_replica_margin_slow_cold and _fast_hot hold it at 50 deg: 78.0, 67.3 and 90.8 deg at the three corners, 69.2 and 80.2 deg at slow_cold and fast_hot (clean-clone rehearsal of beb80ec, schematic).
   * - D4
     - Labels and design text disagree with the operating points: MNFIX in triode at ss_hot, MLIM at 347 uA against its label's 880, MCF in depletion at 1.39 pF against 3.5.
     - minor
     - Labels and text from the operating points, headroom for MNFIX, MCF a MIM capacitor or removed.
     - MCF is a 41 by 41 um MIM capacitor (3.39 pF in an AC run), and the labels come from operating points (MLIM 424 uA at vctl 0 V at tt). MNFIX at eight times the reference is saturated over the window at ss_hot, but only 40 mV clear at vctl 0.45 V (signoff/pending, replica_fixed_headroom).
   * - N2
     - beta_bias through the ring's own reference and the band select lines' noise are not counted, about 1.5 and 1 ps in quadrature at tt.
     - minor
     - Noise decks fed from beta_bias, the select lines counted as bias nodes, vbpb stepped with the replica free.
     - The noise decks feed the replica from beta_bias, the kick run steps vbn, vbpb and the select lines in turn, and noise_ring_bias.sp sums the bias nodes weighted by what each moves the ring, so .noise counts their correlation. The budget's entries replica_bias, band_select and beta_bias_reference are curves of their own on the phase-noise plot (doc/notes/noise-ring-bias-from-beta-bias.md). Model bench alone on 6a85056 (schematic, estimate): 8.62, 7.55 and 8.93 ps in all at tt, ss_hot and ff_cold, replica_bias 6.43 ps, band_select 1.66 ps and beta_bias_reference 0.95 ps at tt.
   * - M1
     - The control path's doublet reads 1.51 ns and -0.48 in the osc bench and 1.70 ns and -0.31 in the parameter set at tt.
     - minor
     - One fit of the control path for the osc bench and the parameter set.
     - blocks.control_fit at one point (the channel's calibrated band at its predicted lock, at the logic's prescaler select), with vctl stepped at its node and an immediate share plus a second-order lag, serves the osc bench, the parameter sets, the linear loop and the settling run's oscillator. The two readings had been one lag read 2 mV apart through the filter's R and C2 (doc/notes/osc-control-path-one-fit.md). The model's phase step error stays at 10.1 to 11.2 %: it sits in the first cycles after the step, where the narrow pump gives less charge a ps for 500 ps than its 200 ps charge runs (signoff/pending, step_pump_large_error).
   * - M2
     - benches/calibration.py, which picks the band and pump code for every transistor bench, took the corner's vdd for the code and the window and kept the nearer band at the middle tap. On the ss_hot set the logic stores codes 83, 89 and 94 for channels 0 to 2 where the benches ran 79, 84 and 89, and on ff_cold 47, 51 and 53 where they ran 49, 53 and 56.
     - serious
     - The benches follow the logic's rule: the search at the middle tap, the walk down to the band nearest the window centre, the window in tap spans, no vdd, a half rounded up, and every decision on the monitor's whole counts over the logic's gates (doc/notes/calibration-logic-rule.md).
     - tests/test_calibration.py runs the benches' rule on each committed parameter set and finds the logic's stores (logic bench, cold_start): 1/62, 3/67, 5/71 at tt, 2/83, 4/89, 7/94 at ss_hot, 0/47, 2/51, 3/53 at ff_cold.
   * - C2
     - The tt jitter figures named a rehearsal that did not make them, and a pending entry quoted the first ring's codes.
     - minor
     - Each figure names the run that made it. The pending entries quote the redesigned ring.
     - The README's and the design document's jitter figures at every corner, from the model bench in the clean-clone rehearsal of e80e079: 7.93, 6.97 and 8.31 ps at tt, ss_hot and ff_cold. signoff/pending's plan_pump_power quotes pump_wide's current at the redesigned ring's code.
   * - C3
     - CI's work grew to about 22,600 CPU-s, 741 yardsticks, and 56.4 minutes of wall clock on 8 cores (run of a87cd96), so a machine 2.4 times slower passes CI's 120 minutes before the drawn ring and the flow are added.
     - serious
     - CI's whole work held to a budget in yardsticks of user CPU and wall clock, 400 and 80 as the first step. The logic bench runs in Verilator, each fault reruns one corner of a short bench, the model bench makes one set of block runs with every channel's calibration runs, the loop and step runs start from an earlier run's operating point, and under signoff a bench runs one program at a time and each deck once (doc/notes/ci-work-budget.md).
     - The README's CPU table. Clean-clone rehearsal of e80e079 (yardstick 31.44 s): 17,191 s of user CPU, 547 yardsticks, and 2389 s of wall clock, 76.0 yardsticks, on 8 cores, with the loop bench at 1477 CPU-s at tt, every row met before still met and all three faults caught. Clean-clone `.ci/run` of 46c6eb2 (yardstick 34.95 s before, 32.08 s after): 16,496 s of user CPU, 472 or 514 yardsticks, and 2281 s, 65.3 or 71.1 yardsticks, loop bench 1400 CPU-s at tt, the same figures. Clean-clone `.ci/run` of 9394463 (yardstick 30.52 s before, 30.81 s after): 15,561 s of user CPU, 510 or 505 yardsticks, and 2290 s, 75.0 or 74.3 yardsticks, loop bench 1174 CPU-s at tt, all 1253 bench figures of 46c6eb2 to the digit. The wall clock meets the first step. The user CPU meets neither 400 nor 450 (signoff/pending, ci_time).
   * - C4
     - Codes held across temperature miss the narrow bandwidth row. Model relock times omit the handover's step.
     - minor
     - README: recalibrate after a temperature change. Relock figures marked the model's.
     - No bench holds codes across temperature or changes channel on transistors.
