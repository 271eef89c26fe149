# The settling run was too short to show the narrow loop settled

The loop bench's settling run was cut from 1.2 us to 0.8 us to save CI time. At tt the narrow loop took over at 0.235 us, and its phase error then ran from -154 ps at 0.48 us back towards zero with a time constant of about 170 ns, the slow tail of the filter's integrating path. Over the last eight reference cycles of the 0.8 us run it spread over 102.9 ps, and the frequency error over the last 250 ns was -390 ppm, so the bench called the loop not settled (its limits are 100 ps and 0.1 %).

The settling run is 1.0 us again. The bench needs the loop narrow for at least the last 0.5 us, and the indicator's dwell of about 160 ns puts the handover after 0.2 us at every corner.

## Lock judged at rest

A spread of 100 ps over eight cycles still let a moving loop pass: at ss_hot a run at -217 ppm drifted 6.9 ps a cycle, so its mean phase error was a snapshot. The bench now calls the narrow loop at rest when wide stays low over the last eight reference cycles and the least-squares slope of their phase errors is under 3 ps a cycle (about 90 ppm). static_phase_ps is the mean of those eight errors. A run that has not come to rest after 1.0 us is continued from its end state in steps of twelve reference periods, at most 24 periods in all, and fails when it is still moving. The continuation sets every node that a source does not hold from the last sample of the run before, and starts the behavioural oscillator at the phase that puts its next edge where the run before left it.
