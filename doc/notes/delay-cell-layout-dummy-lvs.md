# Delay cell layout: the pair's dummies failed LVS

The first drawing of the delay cell put a dummy unit of two fingers at each end of the pair's row, with its gate on vss and its sources and drain on the tail, as the pair's own sources are. `signoff extract` refused the match: four nfet_01v8_lvt in the layout against three in the schematic, one extra gate on vss, and a tail net of five source and drain terminals where the schematic has three. A dummy whose gate differs from its diffusion is not a shorted device, so the match keeps it as a device of its own.

The dummies now have their gate, sources and drain all on vss, through the row's own vss track, so the match drops them as shorted devices. They still shield the outer pair fingers from the row's edge. The match passed on the next extraction (`make extract`, build/layout/delay_cell.toml).
