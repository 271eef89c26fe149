# dll_stage: charge sharing in the starving devices

The first dll_stage put each starving fet between its rail and the inverter's switch, as in the textbook current-starved inverter. The starving fets are large for matching (20 um2 nfet, 60 um2 pfet), so while a switch is off its starving fet sits in triode with a channel of up to 0.5 pF tied to the internal node. When the switch closes, that charge lands on the 20 fF output at once.

A forced-control run of eight stages at tt, outside the bench (control at vdd, schematic), showed the output jumping from 1.8 V to 1.26 V at the input edge. The pfet-starved edge jumped straight past the next stage's trip point and took 0.3 ns of a 5.5 ns stage, so the pulses of the edge combiner would have covered 92 % of each 4 ns slot.

The stage now steers the starving current instead of stopping it. A small dump fet of the opposite type (MND, MPD) takes the current while the output switch is off, so the starving fet stays saturated and its drain never reaches the rail. In the same forced-control run with the steering stage (control at vss, schematic) the falling half takes 0.77 ns and the rising half 0.88 ns of a 1.66 ns stage. The price is a steady starving current in every inverter, about 6 uA on each side at lock.
