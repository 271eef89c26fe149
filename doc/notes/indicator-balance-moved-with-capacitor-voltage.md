# Lock indicator balance moved with the capacitor voltage

The first cut of lock_indicator steered both the charge and the discharge current, and its Schmitt trigger switched at 0.22 V and 1.29 V. A tt transient of that first cut's SPICE netlist, written before the schematic and starting wide at 25 % and 20 % duty in 1 us windows, showed the capacitor settling at 1.49 V at 25 % and sagging slowly towards 0.9 V at 20 %. The charge source leaves saturation above about 1.2 V, and the steering nodes swing by a few hundred millivolts on each pulse, so the duty at which the charge balanced depended on where the capacitor sat and not on the current ratio.

The discharge current now flows all the time and only the charge current is steered. The thresholds follow from Idis = Ich/5 while wide and 2 Ich/5 while narrow, which gives the same 20 % and 40 % balance. The Schmitt trigger was resized so that both of its thresholds sit below the level where the charge steering devices leave saturation, and the steered node stays put at both thresholds. The indicator bench on the schematic at tt then gave a 20 % handover and a 45 % return (run `python3 -m benches indicator --corner tt`).
