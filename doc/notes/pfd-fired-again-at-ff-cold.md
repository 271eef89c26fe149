# The PFD fired again while both inputs stayed high at ff_cold

At ff_cold the loop bench's settling run never handed over: the wide loop held the ring near 1 GHz from 0.15 to 0.4 us, but the wide PFD's duty stayed at about 25 %, above the indicator's 20 % handover point, and the loop then drifted off to 1.13 GHz by 0.8 us. The up and dn outputs showed bursts of four or five pulses about 470 ps apart after each pair of input edges, and the pump bench's reference spur at ff_cold (-45.4 dBc against -69.9 dBc at tt) came from the same bursts.

Each of the PFD's flops has a master latch with its D input tied high and a slave that is transparent while the clock is high. The reset clears the slave at once, but it clears the master only through the loop of the master's NAND, inverter and feedback gate, three gate delays after rstb falls. The reset pulse itself lasts three gate delays (rst, the slave's NOR, the reset NAND), so the two races were close at every corner. At ff_cold the master was not yet cleared when rst fell, the still-transparent slave copied its one again, and the PFD fired again for as long as both inputs stayed high. A PFD alone with two 250 MHz inputs 50 ps apart gave 22 up pulses in five cycles at ff_cold, and one a cycle at tt and ss_hot.

Each flop now has an nfet from the master's inverter output (u_m3, d_m3) to ground, gated by rst. It clears the master's feedback node within one gate delay of rst rising, so the master is cleared well inside the reset pulse. The same PFD-alone run then gives one pulse a cycle at every corner and every input offset tried (0, 50 ps either way, 0.5 ns and 1.5 ns). The extra gate load on rst lengthens the reset pulse by about 30 ps (267, 345 and 203 ps at tt, ss_hot and ff_cold with equal inputs).

The pump bench now counts the most up or dn pulses between two input edges in its reset run, and row pump_pfd_one_pulse holds it to one at every corner.
