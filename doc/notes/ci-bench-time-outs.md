# CI: the pump bench ran past its time-out among eight benches

The landing of commit 627921d failed in `signoff run` with exit 2 after 6041 s. The part of CI's output that was kept held only the pending list, so the failed item could not be read there. A clean-clone `.ci/run` of the same commit (shared/ beside it, HOME empty, CI=true, nothing else on the machine) ended in SIGNOFF FAIL after 90.5 minutes. Its only items that failed and were not on the pending list were the eleven pump rows, at tt and ss_hot:

    error reference_spur: 2 of 3 runs gave no value: at tt, the command of bench pump had not finished after 15 minutes

## Cause

Each bench's `minutes` had been set from its time alone on the machine. In CI, signoff runs eight benches at once, and the loop and step benches each run two ngspice runs side by side for most of their time, so the machine carries about twelve runs on eight cores for the first hour. The pump bench runs its simulations one after another, and they came third in the queue. Wall clock of each bench in that rehearsal:

| Bench | Longest wall clock, minutes | Time-out before, minutes |
|---|---|---|
| step | 77 (ff_cold) | 90 |
| loop | 56 (ff_cold) | 110 |
| model | 15 (ff_cold) | 30 |
| pump | 13 at ff_cold, killed at 15 at tt and ss_hot | 15 |
| osc | 10 (tt) | 20 |
| dll sample | 10 (ff_cold sample 5, with its retry) | 30 |
| dividers | 3 | 15 |
| indicator | 3 | 15 |

The step bench too came within 13 minutes of its time-out, and a slower machine would have ended it.

## Fix

Each time-out is now about three times the bench's longest wall clock in that rehearsal, and at most CI's own 120 minutes: pump 45, osc 30, model 45, loop and step 120. dividers, indicator and dll keep theirs.

The benches' own clock limits are gone as well: every ngspice run had one of 5400 s and each Icarus run of the step bench one of 600 s. A run's result must not depend on how loaded the machine is, so the one watchdog is signoff's, which ends a bench that hangs and fails its rows.

In the clean-clone rehearsal of 9f89437 with these time-outs every bench finished: the pump bench took 17 minutes at tt, step 73 at ff_cold and loop 50 at ff_cold, and `.ci/run` ended in SIGNOFF OPEN after 88 minutes.

## The model bench with its logic runs, and the logic bench

The model bench now builds its parameter set and runs the logic around the real-number model, and the logic bench is new. In the clean-clone rehearsal of 99bda09, on a machine where the loop bench took 1691 CPU-s at tt, the model bench's longest wall clock was 15 minutes (ff_cold) and the logic bench's 17. Only this faster machine has run them. On the machine of the 9f89437 rehearsal, where the loop bench took 3403 to 4121 CPU-s a corner, they would take some 2.4 times as long, about 36 and 41 minutes. Three times those figures would pass CI's own limit, so both take the limit's scale from the slower machine instead: model 90 minutes (was 45) and logic 90 (was 30, set from its 8.9 minutes alone on the machine).
