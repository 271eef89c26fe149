# Gap between the up switch and its dummy

The up dummy's gate came from one NOR of up, while the up switch's gate came through an inverter and a NOR. The dummy therefore let go of ns one stage before the up switch closed, and the sink sources pulled ns toward vss in between. Each up pulse then began by recharging ns from vctl. The pump bench run at ff_cold (schematic) needed fb 242 ps early to null the drift and gave spur_dbc = -32.4 dBc, above the specification's -35 dBc.

The dummy's gate now takes up through a second inverter, so the dummy lets go one stage after the up switch closes. At the end of the pulse the short gap falls on the dummy side, and ns is recharged from vx. The pump bench run at ff_cold (schematic) then nulls at -49 ps with spur_dbc = -45.4 dBc, and the run at tt (schematic) nulls at +25 ps with -69.9 dBc.
