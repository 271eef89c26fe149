# dll_pump: charge sharing in the pump set a 450 ps static error

The first dll_pump switched its currents at the control node. While a switch was open, the node between it and its current source ran to the rail (vdd for the up side, vss for the down side). Every closing shared that node's charge with control. The up side swings 1.4 V and the down side 0.4 V, so the net charge each cycle was upward. In the first lock run of the dll bench at tt (schematic) tap16 settled 450 to 520 ps behind the reference.

Moving the switches to the rails removed the sharing but left a tail: the up source kept conducting while its source node fell after the switch opened. A detector and pump run at tt with coincident inputs (schematic, outside the bench) showed control rising 2.9 mV a cycle, the same as a 400 ps offset.

The pump now steers both currents between control and a park node that a pfet-input follower holds at the control voltage. The switched nodes stay near the control voltage, so little charge is shared on switching. The mirrors are 2 um long so that the up and down currents agree within 2 % at the lock point (29.6 uA and 29.2 uA at tt with control held at 0.42 V, an operating-point run of dll_pump alone, schematic). The same detector and pump run now shows the balance point 56 ps from coincidence, which is 1.6 fC a cycle. The follower sits 12 mV above control with both currents parked (same operating-point run), which explains about a quarter of it through the 30 fF of the two switched nodes. The rest is not explained yet.
