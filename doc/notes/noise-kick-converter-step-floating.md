# Noise budget: the converter's bias step left a floating node once beta_bias fed the ring

## Failure

The clean-clone rehearsal of beb80ec stopped the model bench at every corner with "noise: node does not swing". The noise budget's kick run records the prescaler's output to take its edges' slew, and v(prescaled) read exactly 0 V over the whole run while the prescaler's inner nodes q1 and out_n swung rail to rail.

## Cause

The kick run steps the converter's bias by 1 uA after the kicks, to read the converter's delay and the ring's frequency against that current. It did so with a current source into bias_reference, the input node of the kit mirror that fed the converters in the ring's calibration deck. Once the ring's deck took its references from beta_bias (review D2), bias_reference no longer existed in the deck, and the step source drove a node of its own with nothing else on it. Runs of the kick deck cut to 60 ns, outside the bench (tt, schematic): with the kit mirror back in place the prescaler's output swung from -0.03 to 1.85 V, and with beta_bias and the floating step source it read 0 V from start to end, whatever the cells' file and the instance's name.

## Fix

The step now sinks its 1 uA from ibias_converter beside beta_bias's own sink, which is what the kit mirror's step did (benches/noise_budget.py). The same 60 ns deck with the fix swung from -0.03 to 1.85 V at the prescaler's output.
