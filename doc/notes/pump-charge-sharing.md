# Pump charge sharing at the source drains

The first pump_narrow switched its current sources at their drains, with the enable switch in series. While up and dn were low, the drain node of the sink sources fell to vss and that of the source sources rose to vdd. Each pulse then charged those nodes from vctl, and the two sides did not cancel. The pump bench's lock run at tt with fb on time (lock_trial_a, schematic) showed vctl moving by 630 uV each reference cycle, about 40 fC of net charge.

Switching at the source side instead was tried next. The dc run at tt (schematic) gave Icp1 = 48.9 uA at code 44 instead of 88 uA, because the switch drops sit in the sources' Vgs.

The pump now steers. Each source always conducts, either into vctl or into a dummy node vx held near mid-supply by a resistor divider and a MIM capacitor, and the enable acts on the steering gates. The same lock run at tt (schematic) then showed 117 uV a cycle, which an fb offset of -38 ps nulls. What remains is the switches' channel charge.
