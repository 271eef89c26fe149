# Static phase error at channel 0

At channel 0 (500 MHz, band 0, pump code 24 at tt) the narrow loop comes to rest with the divider8 edge some 170 ps ahead of the retimed reference edge. The step bench's run at tt (`python3 -m benches step --corner tt`, schematic, behavioural ring and prescaler) reads -171 ps over the eight cycles before the phase step, still drifting by 1.8 ps a cycle. An earlier run of the same bench, whose phase step came 12 cycles sooner, read -218 ps while drifting by 5 ps a cycle. The specification allows 200 ps of static phase error, and the loop bench, which works at channel 2 only, reads 16.5 ps there.

The cause is pump_narrow's switching charge. In the step bench's charge run (both PFDs with equal inputs driving pump_narrow and pump_wide at code 24, vctl held at the lock voltage of 0.97 V), pump_narrow alone passes a net -204 nA over a reference cycle, -6.5 fC a cycle, while pump_wide passes under 0.1 nA. Between pulses both pumps pass under 1 pA, so the charge comes with the 269 ps reset pulse. The up and dn halves differ by 1.8 % in current (47.86 and 46.99 uA), which accounts for only -0.2 fC of it. The loop cancels the rest with a longer dn pulse, -6.5 fC / 47.4 uA = -138 ps. The remaining 30 ps or so of the run's static error is not accounted for yet.

At a fixed charge a cycle the static error scales with 1 / Icp, so the low codes of the fast bands are the worst case. Code 24 is close to the bottom of the pump code's range (20).

The model carries the charge as an offset current of the narrow pump while it is enabled, and reads -144 ps, 27.6 ps from the run (static_phase_difference_ps).

Not done: the static error at channel 0 at the other corners, and which switch of pump_narrow injects the charge. The fix belongs in pump_narrow (matched switch timing or charge-cancelling dummies), and the loop bench's static_phase_ps should be taken at every channel.
