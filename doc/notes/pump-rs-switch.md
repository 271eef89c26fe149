# Rs switch of plain devices

The first loop_filter switched Rs with a transmission gate of nfet_01v8 (20 um) and pfet_01v8 (40 um). With vctl near mid-supply the pfet_01v8, whose threshold is near 1 V, hardly conducts, and the nfet's overdrive is small. A DC operating point of loop_filter at tt (schematic) gave 977 Ohm for the Rs path, so the gate alone was about 280 Ohm against the 80 Ohm allowed.

The gate is now nfet_01v8_lvt (40 um, L = 0.15 um) beside pfet_01v8_lvt (80 um, L = 0.35 um). The Rs path is 744 Ohm in the pump bench's dc run at tt (schematic), about 44 Ohm of it in the gate.
