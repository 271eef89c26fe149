# pump_reference amplifier out of range

The first pump_reference drove an nfet_01v8_lvt source follower into Rb from its amplifier. The follower's gate had to sit near 1.04 V, where the pmos input pair (tail at 1.17 V) leaves its output device in triode. A DC operating point of pump_reference at tt (schematic) found the Rb node at 0.358 V instead of 0.400 V, so the unit current was 10 % low.

The amplifier now drives the gate of a pmos source into Rb, with the output taken on the vref side of the pair to keep the loop negative. Its gate sits near 0.56 V. The Rb node is at 0.3966 V in the same operating point at tt (schematic). The remaining 0.9 % is the amplifier's systematic offset from the unequal drain voltages of its mirror load.
