# Logic: no recovery from a latch in lock, and control writes dropped in calibration

Two gaps of the first cut, each with its case in the logic bench (the first cut's hand-written logic_tt, model):

| Gap | Case on the first cut's logic |
|---|---|
| After a loss of lock in RUN nothing acted, so a loop latched with vctl at ground stayed there | latch_recovery: no new acquisition within 3000 cycles of vctl being pulled to ground |
| A control write during start-up or calibration was dropped without a flag | control_in_calibration: channel 2 runs after its recalibration, where channel 1 was written during it |

## Cause

RUN was a state with no exit but a command, and the register block took a control write only when the sequencer took commands.

## Fix

A channel that acquired is watched in RUN. Wide high for 128 cycles, or a monitor count out of the window after lock, presets vctl to the middle tap and starts acquisition again with its three tries, as the acquisition's own retries do (koulock_sequencer.sv). A channel left running after three failed tries is not watched, so a channel that can't lock does not retry for ever. latch_recovery locks again 17.02 us after vctl was pulled on the hand-written set and 16.99 us on the set fitted at tt, after one try from the middle tap.

A control write during start-up or calibration is held, the last one winning, and judged and carried out when the sequencer takes commands again (koulock_registers.sv). control_in_calibration runs channel 1 after the recalibration of channel 2, with channel_error clear.
