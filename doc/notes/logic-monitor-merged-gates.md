# Logic: the monitor merged two gates after mon_clk stopped

In the stopped_mon_clk case the first count after mon_clk returned read 616, more than a whole gate of 512 (logic bench on the first cut's hand-written logic_tt, model), and 615 on the set fitted at tt.

## Cause

The gate crossed to mon_clk as one level, and a count started on its rising edge. While mon_clk was stopped the reference side timed out, closed the gate and opened the next one, so the monitor side saw the gate high before and after the stop, found no rising edge and went on counting the old gate into the new one.

## Fix

The gate crosses as a two-bit Gray phase (idle A, gate A, idle B, gate B), each bit through its own synchroniser (koulock_monitor.sv). One bit changes at a time, so every sample is a phase that was sent, and a gate phase other than the one being counted starts a new count from one. The first count after mon_clk returns now reads 512, and later counts 512 to 512, on both sets.
