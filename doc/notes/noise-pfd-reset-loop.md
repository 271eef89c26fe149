# Noise bench: the PFD's output stage settled off its threshold at ff_cold

The model bench's noise budget forces each stage on the PFD's up edge to its threshold in an operating point (benches/decks/noise_pfd.sp), then opens the forcing loop and runs .noise. With pump_narrow's dummy follower the bench failed at ff_cold: the q stage (u_s1 into u_q) sat at 0.843 V against its threshold of 0.945 V after the loop was opened, with its input held at the same 0.899 V as before.

## Cause

The flops hold no state at an operating point. With u_q at mid-supply the reset path is half on (rst 0.1 to 0.4 V in a dc sweep of the stage's input), and rst feeds back into u_q's stage. So the open stage has more than one solution, and which one the second operating point found depended on the rest of the circuit. The old pump happened to give the one at the threshold.

## Fix

The q stage's copy of the pfd holds its reset node at 0 V through a source, as its comment always meant ("with reset low"). The stage then sits at 0.945 V at ff_cold, and the model bench gives its earlier figures at every corner (fc 1.94 to 2.30 MHz, margin 52.0 deg, jitter 11.4 ps at ff_cold, `signoff sim signoff/koulock.toml model --corner ff_cold`, schematic).
