# Logic: lock_lost set by every channel write

In the first cut the lock detector set lock_lost whenever locked fell: lock_lost_set = locked && !locked_next, where locked_next needs the channel running. A control write or a recalibration takes the sequencer out of RUN at once, so each channel change set the sticky flag with no loss of lock, and a host could not tell its own channel change from a real loss. The logic bench's channel_changes case, which reads status after each of the six channel changes, reads lock_lost 1 after the first change on the first cut's logic.

## Cause

The set condition watched locked falling, whatever made it fall.

## Fix

lock_lost is set only while the channel runs and is locked, when wide rises or a monitor count leaves the window (koulock_lock_detector.sv). Leaving RUN for a command clears locked without setting it. channel_changes now reads lock_lost 0 after all six changes, and the wide_in_lock case, with wide held high for 32 cycles in lock, reads it 1 (logic bench on the hand-written and the fitted logic_tt, model).
