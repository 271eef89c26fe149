# Phase-noise plot: a source's curve at exactly zero

## Failure

`python3 -m benches.plot_noise` on the redesigned ring at tt (schematic, e80e079) stopped with "L(f) must be positive to give dBc/Hz" after the noise budget's runs, and drew nothing.

## Cause

The budget takes pump_reference's timing noise as the pump's noise less the pump's noise with a quiet reference, two .noise runs, and holds the difference at zero where it falls below zero (benches/noise_budget.py). On the redesigned ring that happens at 400 to 800 MHz from the carrier at tt, where the curve reads 1.1e-24 /Hz just below that band and 3.9e-26 /Hz just above it. The plot converted every source's curve to dBc/Hz with the model's converter, which rightly refuses a zero.

## Fix

The plot leaves a source's points of exactly zero out of its line (plot_noise.drawn_dbc). A negative or unknown point, or a curve at zero everywhere, still fails, and the sum and the free-running ring still go through the model's converter unchanged. The jitter figures are not touched: the budget integrates the curves as before, 7.93 ps at tt. The plot in doc/plots/phase_noise_tt.png was drawn this way from a run of the noise bench at tt on the schematic of e80e079, after the rehearsal of that commit.
