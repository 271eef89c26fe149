# Pump dn switches of plain pfet

The steering pump first used pfet_01v8 for its dn, dummy and code switches. Their sources sit near mid-supply while the pump steers, and pfet_01v8 has a threshold near 1 V, so they hardly conducted during a 240 ps pulse. The narrow lock runs at tt (schematic) showed it: vctl drifted by -69 uV a cycle with fb on time, by -64 uV with fb 24 ps early and by -184 uV with fb 40 ps late. A longer dn pulse added almost no charge.

These switches are now pfet_01v8_lvt with L = 0.35 um. In the pump bench run at tt (schematic) that followed, the drift nulled at an fb offset of -17 ps.

The lvt dn switch leaks while it is off. With the pump disabled its sources hold ps near vdd, and the pump bench's dc run at tt (schematic) gave 58 nA into vctl with pumps_off high. pump_wide now pulls its pmos bias to vdd and opens its copy branch while it is disabled, and pump_narrow does the same while pumps_off is high. pump_narrow keeps its pmos bias in wide mode so that it is ready at the handover.

With both cuts the pump bench's dc run at tt (schematic) gives 0.008 nA into vctl with pumps_off high.
