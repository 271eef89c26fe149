# koulock logic

Control logic of the koulock clock synthesizer: start-up, band and pump calibration, acquisition,
lock detection and the register port. Synthesisable SystemVerilog on ref_clk (32 ns), with the
monitor counter on mon_clk.

## Operation

A cold start (warm low at reset release) holds the delay line for the bias, releases it for the
line to lock, calibrates channels 0, 1 and 2 and acquires the first channel that calibrated. A warm
start idles with the pumps off until a control write, and takes band_code and pump_code writes
until then. Acquisition applies the channel's stored codes, raises align, presets the indicator
with force_wide and waits for wide to fall. After a time-out it presets vctl to the middle tap and
retries. While a channel runs, the monitor counts mon_clk over back-to-back gates and locked needs
wide low for 64 cycles and the last count within 512 +- window.

Every wait has a time-out in ref_clk cycles, so a stopped mon_clk or a stuck wide never hangs the
sequencer. A monitor count that times out reads zero and sets monitor_timeout.

## Files

| File | Contents |
|---|---|
| koulock_logic.sv | Top: reset release for each clock domain, wide synchroniser, the blocks below |
| koulock_sequencer.sv | Start-up, calibration order, acquisition and retries, analog control outputs |
| koulock_calibration.sv | Band search, tap counts, band choice and pump code of one channel |
| koulock_divider.sv | Restoring divider for the pump code |
| koulock_monitor.sv | Gated mon_clk counter with its gate synchroniser and req/ack handshake |
| koulock_lock_detector.sv | locked, out_of_window and the lock_lost set pulse |
| koulock_registers.sv | Register file, control command decode, stored codes, status flags |
| koulock_synchroniser.sv | Two-flop synchroniser, also used for reset release |
| bench/reset_test.sv | Icarus reset test |
| Makefile | Lint, reset test, synthesis check |

## Ports

| Port | Dir | Width | Reset value | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | Reference clock, 32 ns |
| rst_n | in | 1 | | Asynchronous reset, low active, released synchronously inside |
| warm | in | 1 | | Sampled at reset release: 0 cold start, 1 logic-only restart |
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
| cal_fail | out | 3 | 0 | Calibration failure, one bit a channel |

## Registers

| Register | Address | Bits | Access | Reset |
|---|---|---|---|---|
| control | 0 | channel (1:0), recalibrate (2), override (3) | read/write, a write is a command | 0 |
| status | 1 | locked (0), lock_lost (1), cal_fail (4:2), monitor_timeout (5), channel_error (6), busy (7) | read, a write clears bits 1, 5 and 6 | 0 |
| window | 2 | monitor window half-width in counts | read/write | 3 |
| count_low | 3 | last monitor count (7:0) | read | 0 |
| count_high | 4 | last monitor count (15:8) | read | 0 |
| band_code 0..2 | 5..7 | stored band | read, write under override or in the warm idle | 0 |
| pump_code 0..2 | 8..10 | stored pump code | read, write under override or in the warm idle | 20 |
| fault | 11 | acquire_fail (2:0), out_of_window (3) | read | 0 |

## Details

| Case | Behaviour |
|---|---|
| Control write of channel 3, or of a channel with cal_fail and recalibrate clear | channel_error set, control register and running channel unchanged |
| Control write with recalibrate set | Calibration of that channel, then acquisition if it passed, otherwise idle |
| Control write during start-up or calibration | Ignored |
| Acquisition success | wide seen high after force_wide, then low |
| Neighbour band with c_low <= c_high | Not a candidate for the band choice |
| Monitor in lock | Gates start when the channel enters lock waiting, back to back |
| lock_lost | Set whenever locked falls, a channel or recalibrate command included |
| acquire_fail bit | Cleared when that channel's next acquisition starts |

## Targets

Build outputs go to ../build/logic.

| Command | Result |
|---|---|
| make -C logic lint | verilator --lint-only -Wall, top koulock_logic |
| make -C logic reset | Icarus reset test, prints reset_unknowns and reset_wrong and fails unless both are 0 |
| make -C logic synth | Yosys read_slang and generic synth, prints the cell statistics |
| make -C logic clean | Removes ../build/logic |
