# Logic: a warm reset erased the stored codes

In the first cut the register block cleared band_codes, pump_codes and cal_fail on every reset, whatever warm was. After a cold start and a warm reset, a channel write without new codes ran band 0 at pump code 20, and a channel that had failed calibration became selectable. On the first cut's logic the logic bench's warm_reset_failed case reads cal_fail 000 after the warm reset where it read 001 before.

## Cause

The stored codes shared the logic's one reset.

## Fix

The stored codes and cal_fail have a reset of their own, asserted by rst_n low with warm low and released through its own two-flop synchroniser on ref_clk (koulock_logic.sv, koulock_registers.sv). warm is a strap that must settle before rst_n falls and be low at the first reset after power-up. The warm_reset_codes case (cold start, warm reset, channel 2 written without new codes, lock on its stored band) and warm_reset_failed (cal_fail 001 kept, channel 0 still refused) pass, and the reset test reads the codes and cal_fail back after every release, cold and warm (logic bench on logic_tt and logic_out_of_band, model).
