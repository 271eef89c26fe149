# pump_wide's dummy node ran to the rail

pump_wide's dummy node vx had the narrow pump's divider of two 19 kOhm res_high_po and one 1.8 pF MIM capacitor for eight times the current. Under one-sided pulses the half that is not pumping keeps flowing into vx, about 2 mA for 1 ns each 4 ns cycle at code 127. A pump_dummy run at tt (code 127, prescaled 1 ns late, vctl held at 0.8 V, schematic with the new enable steering and the old dummy) took vx from 0.86 V to 1.67 V within 240 ns.

vx now has a class AB follower beside the divider. BN (nfet_01v8_lvt) pulls it up and BP (pfet_01v8_lvt) pulls it down, and each gate sits one Vgs from a mid node through a tenth-size diode (BRN, BRP) fed by 8 uA from two res_high_po. At rest the pair carries about 80 uA. CFN and CFP hold the gates against vx's steps through Cgs, and three more MIM capacitors (7.2 pF with CX) absorb the 1 ns pulses. The pump bench's dummy runs (code 127, prescaled 1 ns late and then 1 ns early for 250 cycles, vctl at the loop's lock voltage, schematic) hold vx steady from the first 100 ns on and inside the pumps' vctl window:

| Corner | Rest, V | Lowest and highest, V | Window, V | dummy_excursion_mv |
|---|---|---|---|---|
| tt | 0.829 | 0.689 to 1.010 | 0.45 to 1.15 | 181 |
| ss_hot | 0.768 | 0.620 to 0.933 | 0.45 to 1.06 | 165 |
| ff_cold | 0.887 | 0.756 to 1.075 | 0.45 to 1.24 | 188 |

The follower and its bias add about 0.09 mA of supply current in every mode, part of the 1.7 mW that the enable change costs in narrow lock (note: The pumps' source half stayed off after enable).
