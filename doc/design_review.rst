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
     - ``dividers.count_error`` at 400, 750 and 1100 MHz with align and wide forced high (row ``divider_monitor_count``). The logic case with wide high through calibration is not built yet.
   * - R2
     - The wide loop nulled the prescaler edge on the combined edge while the narrow loop nulled divider8's output on the buffered reference. In narrow lock the wide PFD then saw both delays every 4 ns, a duty of 18 to 45 % against a 20 % threshold, and the loops fought.
     - serious
     - The narrow PFD's reference is the combined clock's reference-aligned edge retimed by ref_retimer, a copy of divider8's output flop, so both loops null where the combined edge meets the prescaler edge.
     - ``loop.wide_duty_pct`` in narrow lock at the end of the settling run (row ``wide_duty_narrow_lock``), and ``dividers.flop_copy_mismatch_ps`` (row ``divider_flop_copies``). Wide low through the phase step comes with the step run, not built yet.
   * - R3
     - With vctl on the whole symmetric load, Kvco/f is about 2 per volt, four times the plan's, and the pump code needed falls below the lowest code.
     - serious
     - pfet_01v8_lvt loads with only part of each load tuned by vctl, aiming at 0.5 to 1.5 per volt.
     - ``osc.kvco_min_per_v`` and ``osc.kvco_max_per_v`` at every corner (rows ``osc_gain_low`` and ``osc_gain_high``, the range the pump code covers). The bandwidth rows of the model are not built yet.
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
     - ``loop.locked``. The logic's own locked output comes with the logic, not built yet.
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
     - ``osc.ground_oscillates`` and ``osc.prescaler_divides`` at every corner (rows ``osc_divides_at_ground`` and ``osc_prescaler_top``). The time-out is not built yet.
   * - S2
     - A binary search that keeps the last band below the target can store a band whose lock voltage lies outside the vctl window, although the next band would lock near the middle.
     - serious
     - After the search the logic compares the two bands on either side of the target and stores the one whose predicted lock voltage is nearest the window's centre.
     - ``osc.channels_in_window`` (row ``osc_channels``) shows that every channel has a band inside the window. The band choice itself comes with the logic, not built yet, with targets swept across a whole band step.
   * - S3
     - divider8 reloaded while align was high, and the logic dropped align at handover. After a slip of one prescaler cycle in narrow lock, wide returns but divider8 is not realigned, and the loops fight.
     - serious
     - divider8 reloads while align AND wide are high, gated in divider8 itself, and the logic keeps align high after acquisition.
     - ``dividers.realign_error_ns`` with align and wide high (rows ``divider_realign_early`` and ``divider_realign_late``). The logic case that slips one prescaler cycle in narrow lock is not built yet.
