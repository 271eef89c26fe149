# The stall cases lost their stall on the narrow bands

The logic bench's cases acquisition_stall and latch_recovery put vctl near ground and give the model's prescaler a top frequency above which it drops edges, so the loop latches against the rail and the logic must recover with its time-out, a preset to the middle tap and a retry (review S1). The top was a fixed 1.4 GHz, chosen on the first ring, whose channel 2 band ran well above that near 0 V.

On the parameter sets made from the ring with narrow bands (`make parameters`), channel 2's band runs only a few percent faster at 0.05 V than at the window's low end, about 1.3 GHz at tt, below 1.4 GHz. No edge was dropped, the loop locked from ground at the first try, and both cases failed at every set in the logic bench (`signoff sim signoff/koulock.toml logic`): "locked without a retry from the middle tap" and "a new acquisition with vctl at ground not within 3000 cycles".

## Fix

The stall's top now comes from the set's own table: 0.97 times the ring's frequency in the channel's band at the stall's start (0.05 V), and the case fails if that lies within 2 % of the channel's frequency. The cases still test what they were written for, a latch that the logic must break. Run again on the three sets (logic_bench through benches/logic.py's compile_set and run_case), acquisition_stall, latch_recovery and acquisition_stall_never passed on each.

A real latch needs a prescaler that can't follow the ring at vctl 0 V, which the osc bench's row osc_divides_at_ground now excludes at every corner on the schematic. The recovery stays in the logic for the drawn ring and for what the benches don't model.
