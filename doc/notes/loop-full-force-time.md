# loop_full: the target lost its force_wide time

## Failure

`make loop-full` (benches/loop_full.py, the whole acquisition on transistors at tt) built its deck with `loop.FORCE_AT`, the time at which force_wide rose in the loop bench's settling run. Once the settling run took force_wide from the co-simulated logic (commit 0e3499b), benches/loop.py no longer held that constant, and the target would stop with an AttributeError after its fit and line runs, before its deck. No test or CI job runs the target, so nothing failed. It was found by reading the imports while the benches' shared runs moved into modules that import no bench.

## Cause

loop_full imported a bench module for one constant. A change inside the loop bench had no caller to break but this one.

## Fix

loop_full holds its own FORCE_AT of 1 ns, the time its docstring gives and loop.FORCE_AT held (commit 0f4b1b7). It no longer imports the loop bench, and tests/test_bench_imports.py fails if a bench imports another bench. The target's deck was not built again after the fix, and its run has not been made (signoff/pending, loop_full).
