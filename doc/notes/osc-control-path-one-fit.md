# The control path's one fit

The ring's frequency follows vctl partly at once, through the band slices that vbpb biases, and partly through the tails, which the replica loop moves. The osc bench, the settling fit, the model bench's linear loop and the parameter sets each fitted an immediate part and a single lag to a 20 mV step of vctl. They now take one fit, at one point for each channel, with a second-order lag.

## Failure

At tt the osc bench read a time constant of 1.51 ns with an immediate share of -0.48, and the parameter set 1.70 ns with -0.31 (clean-clone rehearsal of e80e079, schematic). Both ran band 5 at the logic's prescaler select (P = 4). The osc bench stepped vctl from the lock voltage that the calibration predicts from its two tap counts (0.83641 V), the set from its table's own lock voltage (0.83419 V).

Runs of the former blocks.control_run at both voltages (tt, schematic, 18 and 24 CPU-s, the set's at 0.8342 V as it rounded its lock) gave the same two pairs to four digits: 1.506 ns and -0.479 at 0.83641 V, and 1.702 ns and -0.313 at 0.8342 V. The two pairs are one lag: tau (1 - share) reads 2.227 and 2.234 ns.

## Cause

The step came through the loop filter's R and C2, so vctl rose with a 12 ns time constant. An input that slow fixes only the path's excess delay, tau (1 - share), and the fit's minimum runs along a valley where tau and the share trade. A move of 2 mV in the lock voltage moved the minimum along that valley. The single lag had no term for the replica loop's ringing either.

## Fix

blocks.control_fit is the one fit, and blocks.control_point its point: the channel's calibrated band, at the lock voltage that the calibration predicts from its two tap counts, rounded to the millivolt, at the logic's prescaler select. The osc bench and the parameter set take channel 2's point, so they run the same deck and read the same figures. The settling fit (step and loop benches) and the model bench's channel fits take each channel's own point.

- An ideal source steps vctl by 20 mV in 50 ps at the node itself, past the filter's R and C2, at 60 ns of a 160 ns run.
- Each period of the ring's differential output gives a frequency. The ring's own periods carry no prescaler pattern, so the windows need not span a prescaler cycle.
- blocks.fit_control_ringing fits f = f0 + a u + b L(u), with L(s) = 1 / (1 + s tau + (s tau / (2 zeta))^2): tau the lag's mean delay, zeta its damping, which rings below 1. At the damping's ceiling of 8 the lag is a single pole of tau. A grid over tau and zeta, then a simplex, finds the minimum, and a share outside -1 to 3 is held at its bound: a lag faster than a ring period can pair with an immediate part several times the step and of the other sign.
- The linear loop (model/linear.py), the real-number ring (model/ring_model.sv, RING_CONTROL_DAMPING) and the settling run's behavioural oscillator (an R, L and C lag) carry the same form.

The same fit serves a replica loop that rings less: a damping at or above 1 is a lag that does not ring, and at the ceiling the fit is the single pole of before.

## Results

Control fit at each point (`control_fit`, schematic, 10 to 11 CPU-s a run):

| Run, tt | tau, ns | damping | immediate share | residual, kHz | single lag of the same record: tau, ns, share, residual, kHz |
|---|---|---|---|---|---|
| band 5, 0.836 V (channel 2) | 1.60 | 0.97 | -0.135 | 138 | 1.35, -0.42, 161 |
| band 5, 0.834 V | 1.62 | 0.95 | -0.111 | 140 | 1.39, -0.36, 168 |
| band 1, 0.929 V (channel 0) | 1.15 | 0.61 | -0.130 | 87 | 0.50 (the floor), 1.0, 102 |

The step is 12.3 MHz at channel 2. Before it the single periods scatter by 17 kHz rms (11 kHz at channel 0), so both forms leave out part of the response. In the periods after the sharp step the frequency reaches 48 % of its step in the second ring period, 84 % in the third and 96 % in the fourth, dips back to 92 % at 5 ns, overshoots by 2 % at 9 ns and rings on with a period of 5 to 7 ns, about 150 MHz, the replica loop's crossing. A single second-order lag can't take both the fast rise and the slower ringing, so it settles on a damping near 1. Over the record after 10 ns the frequency also creeps a further 1 % in 80 ns, a pole far slower than the record, which neither form carries (the ring's reference filter sits at about 230 kHz).
