# Calibration test: the logic's stores typed in for sets that were written again

## Failure

The first clean-clone rehearsal of the ring fed from beta_bias (3849bf7) stopped in pytest before signoff ran: tests/test_calibration.py found band 0, code 31 on logic_ff_cold where its table said code 47, and likewise on logic_tt and logic_ss_hot.

## Cause

The test runs the benches' calibration rule on each committed parameter set and compares it with the band and pump code that the logic stores on the same set, typed in from the logic bench's cold_start case. `make parameters` wrote the sets again from the new ring, whose |Kvco|/f at lock is about half again as large, so the logic now stores lower codes, and the typed-in stores still held the old ring's. The local pytest run had been made before the sets were written again.

## Fix

The stores were typed in again from the logic bench's cold_start on the new sets (`python3 -m benches logic --corner tt`, every case a pass): 1/39, 3/42, 5/44 at tt, 2/55, 4/58, 7/62 at ss_hot and 0/31, 2/33, 3/34 at ff_cold. The benches' rule finds the same on each set. pytest runs after every `make parameters`.
