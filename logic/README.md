# koulock logic

Control logic of the koulock clock synthesizer: start-up, band and pump calibration, acquisition,
lock detection, recovery from a loss of lock and the register port. Synthesisable SystemVerilog on
ref_clk (32 ns), with the monitor counter on mon_clk.

## Operation

A cold start (warm low through reset) holds the delay line for the bias, releases it for the line
to lock, calibrates channels 0, 1 and 2 and acquires the first channel that calibrated. A warm
start (warm high through reset) keeps the stored band codes, pump codes and cal_fail bits, idles
with the pumps off until a control write, and takes band_code and pump_code writes until then.

Calibration of a channel first finds, by binary search at the middle tap, the slowest band that
reaches the target there. It then walks down a band at a time, counting each band at the low and
high taps, until a band's predicted lock position lies at or below the window centre (39/256 of the
tap span above the low tap) or band 0 is counted. Positions rise with the band, so the band nearest
the centre is one of the last two counted. It is kept if its position lies inside the window, and
its two counts give the pump code. A channel with no band inside the window sets its cal_fail bit
and stores nothing.

Acquisition applies the channel's stored codes, raises align, presets the indicator with force_wide
and waits for wide to rise and fall. After a time-out it presets vctl to the middle tap and retries.
While a channel runs, the monitor counts mon_clk over back-to-back gates, and locked needs wide low
for 64 cycles and the last count within 512 +- window.

A channel that acquired is watched while it runs. Lock is lost when wide rises or a count leaves the
window in lock, which sets lock_lost. Wide high for 128 cycles, or a count out of the window after
lock, starts acquisition again from the middle tap, so a loop latched with vctl at ground recovers
by itself. A channel write or a recalibration leaves the run without a loss and does not set
lock_lost. After three failed tries the channel is left running unwatched with its acquire_fail bit
set, and the host decides what follows.

Every wait has a bound in ref_clk cycles, so a stopped mon_clk or a stuck wide never hangs the
sequencer. A monitor count that times out reads zero and sets monitor_timeout.

## State sequence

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

A command from a control write goes to ACQUIRE_WAIT with the written channel, or to
CALIBRATION_START with recalibrate set. Commands are taken in IDLE, RUN and the three acquisition
states. A control write during START, BIAS, LINE or calibration is held and carried out when the
sequencer takes commands again.

| Sequence | logic_ss_hot | logic_tt | logic_ff_cold | Run |
|---|---|---|---|---|
| Reset release to the first acquisition, cold start | 320.13 us | 284.90 us | 212.00 us | logic bench, cold_start (model) |
| Acquisition to locked, channel 0 | 8.80 us | 8.70 us | 8.77 us | logic bench, cold_start (model) |
| Loss of lock with vctl at ground to locked again, channel 2 | | 16.99 us | | logic bench, latch_recovery (model) |

The sets are those of tests/cases, fitted to the schematic's block runs at each corner. Locking
takes a whole monitor gate of 256 cycles (8.19 us) after wide falls.

## Files

| File | Contents |
|---|---|
| koulock_logic.sv | Top: reset release for each clock domain, the codes' cold reset, wide synchroniser, the blocks below |
| koulock_sequencer.sv | Start-up, calibration order, acquisition, retries and recovery, analog control outputs |
| koulock_calibration.sv | Band search and walk, tap counts, band choice and pump code of one channel |
| koulock_divider.sv | Restoring divider for the pump code |
| koulock_monitor.sv | Gated mon_clk counter with its Gray-coded gate phase and req/ack handshake |
| koulock_lock_detector.sv | locked, out_of_window, window_miss and the lock_lost set pulse |
| koulock_registers.sv | Register file, control command decode and hold, stored codes, status flags |
| koulock_synchroniser.sv | Two-flop synchroniser, also used for reset release |
| bench/logic_bench.sv | Self-checking bench around the real-number model, one case a run |
| bench/reset_test.sv | Icarus reset test |
| Makefile | Lint, reset test, synthesis check |

## Ports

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

## Registers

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

## Details

| Case | Behaviour |
|---|---|
| Control write of channel 3, or of a channel with cal_fail and recalibrate clear | channel_error set, control register and running channel unchanged |
| Control write with recalibrate set | Calibration of that channel, then acquisition if it passed, otherwise idle |
| Control write during start-up or calibration | Held, the last one winning, and judged and carried out when calibration ends. busy reads 1 meanwhile |
| Acquisition success | wide seen high after force_wide, then low |
| Band with c_low <= c_high | Not a candidate for the band choice, the walk goes on below it |
| Two bands equally near the window centre | The lower band |
| Monitor in lock | Gates start when the channel enters RUN, back to back. A count in progress is dropped when the run is left |
| lock_lost | Set in RUN while locked, when wide rises or a count leaves the window. Not set by a command |
| Loss of lock in a watched run | Wide high for 128 cycles, or a count out of the window after lock: acquisition again from the middle tap, tries from one |
| Three failed tries | acquire_fail set, channel left running unwatched with align high and the pumps on |
| acquire_fail bit | Cleared when that channel's next acquisition starts, a recovery included |
| Warm reset | band_code, pump_code and cal_fail kept, every other register and output at its reset value |
| Pump code above 127 | Saturates at 127. That is a band whose \|Kvco\|/f is under 0.346 /V at 1.8 V, and the narrow loop's Icp R Kvco/f then falls short of its target in proportion |

A held control write rather than channel_error: a host that selects its channel soon after reset
writes during the cold start's calibration, which takes some 360 us, and expects the channel it
wrote, as from any peripheral that is busy. A flag would make it poll busy and write again. busy
stays readable for a host that would rather wait. The hold is checked when carried out, so a channel
that failed the calibration in progress still sets channel_error.

The cold reset of the stored codes and cal_fail is asserted by rst_n low with warm low and released
through its own synchroniser on ref_clk, as the logic's reset is. warm is read only while rst_n is
low, so it must be a strap that settles before rst_n falls. With warm high at the first reset after
power-up the codes and cal_fail are never reset and hold whatever the flops came up with.

## Bench

`python3 -m benches logic` from the project's root compiles logic_bench.sv with the model and each
parameter set of tests/cases once in Verilator (--binary --timing, two sets at a time), runs each
case on its set in its own run, and runs the reset test in Icarus. A run of the bench on the committed
sets took 199 CPU-s, some 160 of them compiling, where the Icarus bench took 1704 CPU-s on the sets
before them (doc/notes/logic-bench-verilator.md). Each case prints `case NAME pass` or `case NAME fail: reason`, the
runner names it with its set, and the bench prints logic.failures, logic.cases,
logic.calibration_failures (the failures among the cases that calibrate a channel: cold_start,
wide_held_high, warm_reset_codes, out_of_band, warm_reset_failed, control_in_calibration and the band
step sweeps), logic.reset_unknowns and logic.reset_wrong. In signoff it is the bench "logic", with no
corners, and the band_search fault fails its row logic_calibration.

| Case | Set | Shows |
|---|---|---|
| cold_start | logic_ss_hot, logic_tt, logic_ff_cold | Start-up, calibration of every channel against the model's own band frequencies, lock on channel 0 |
| wide_held_high | logic_tt | The same with wide held high through calibration |
| warm_reset_codes | logic_tt | Cold start, warm reset, codes and cal_fail read unchanged, a channel write without new codes locks on the stored band |
| out_of_band | logic_out_of_band | Channel 0 out of every band: cal_fail 001, channel 1 acquired, a write of channel 0 sets channel_error |
| warm_reset_failed | logic_out_of_band | cal_fail 001 kept by a warm reset, channel 0 still refused, channel 1 locks on its stored codes |
| control_in_calibration | logic_tt | A write of channel 1 during a recalibration of channel 2 is carried out when it ends |
| band_step_sweep_100 to _112 | logic_tt | Every band's frequency scaled by 1.00 to 1.12, recalibration of channel 2 and lock |
| channel_changes | logic_ss_hot, logic_tt, logic_ff_cold | All six channel changes relock within 0.1 %, lock_lost reads 0 after each |
| stopped_mon_clk | logic_tt | mon_clk stopped in lock: time-out, count 0, then counts of a whole gate at most once it returns |
| prescaler_slip | logic_ss_hot, logic_tt, logic_ff_cold | One prescaler cycle dropped in lock: wide rises, lock_lost set, the loop relocks without the logic |
| acquisition_stall | logic_ss_hot, logic_tt, logic_ff_cold | vctl near ground at the start with the prescaler's top 3 % below the ring there (from the set's table): lock after a retry from the middle tap |
| acquisition_stall_never | logic_tt | A prescaler that can't reach 1 GHz: acquire_fail after three tries |
| latch_recovery | logic_ss_hot, logic_tt, logic_ff_cold | vctl pulled to ground in lock, the prescaler's top as in acquisition_stall: the logic acquires again from the middle tap and locks |
| wide_in_lock | logic_tt | wide high for 32 cycles in lock: lock_lost set, locked falls, no new acquisition, relock |
| warm_start | logic_tt | Warm start with written codes, lock on channel 2 |
| warm_start_quick | logic_tt | Warm start with the codes and control written on consecutive edges from the first the logic takes: force_wide within 5 edges of rst_n's release, on the written band and code |
| channel_three | logic_tt | A write of channel 3 sets channel_error and leaves the run alone |
| reset_in_acquisition | logic_tt | Reset half way through a cycle in acquisition, outputs at their reset values, lock after release |

In the clean-clone CI rehearsal of 5e1cbaa (bench logic, around the real-number model), all 32
cases passed (1464 CPU-s, 14.9 minutes among eight benches), and the reset test read 0 unknown and
0 wrong over 67 checks.
In prescaler_slip wide rises 4 reference cycles after the slip on every set and falls 0.32 to 0.38 us
after it. On the sets with the plan's indicator thresholds (0.7 and 1.1 V) the case failed on
logic_tt and logic_ss_hot, where the model's indicator peaked at 0.90 and 1.01 V. The schematic's
indicator trips at 0.86 V rising at tt, and the sets now take its trip points from a run of the
schematic (doc/notes/logic-prescaler-slip-indicator-thresholds.md).

The reset test releases and resets the logic in eleven phases of the sequence, cold and warm, with
mon_clk running and stopped. It checks every output for unknowns and reset values at once and while
reset is held, and reads the stored codes and cal_fail back after each release: the reset values
after a cold reset, the values before it after a warm one. It prints reset_unknowns and reset_wrong.

## Targets

Build outputs go to ../build/logic.

| Command | Result |
|---|---|
| make -C logic lint | verilator --lint-only -Wall, top koulock_logic |
| make -C logic reset | Icarus reset test, prints reset_unknowns and reset_wrong and fails unless both are 0 |
| make -C logic synth | Yosys read_slang and generic synth, prints the cell statistics |
| make -C logic clean | Removes ../build/logic |
| make cosim (top level) | cosim/koulock_cosim.sv, a wrapper with one input and one output vector, built by ngspice's vlnggen and Verilator into ../build/cosim/koulock_cosim.so for d_cosim in the loop bench's settling run |
