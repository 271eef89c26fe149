# The drawn ring's partition

ring_oscillator is listed whole in signoff/koulock.toml with its layout key. Every bench that holds the ring simulates its flat extraction, which holds the three delay cells, replica_bias and every route between them. delay_cell and replica_bias stay listed without a layout key, so that the model bench's noise decks can take one of each from its schematic.

## Where each run takes the ring

| Run | Ring |
|---|---|
| osc, pump, loop and step benches, the model bench's block runs and parameter set, `make parameters`, `make loop-full` | the drawn ring's flat extraction |
| ring bench (signoff/ring_oscillator.toml) | the drawn ring's flat extraction |
| the model bench's noise decks (noise_ring_cell.sp, noise_ring_load.sp, noise_ring_bias.sp), `make bench-noise` and the phase-noise plot | one delay_cell and one replica_bias at a time, from their schematics, with 15 fF on every cell output in the decks themselves |
| `make drawn-cell` | the ring level spice/ring_oscillator.spice on three extracted delay cells against three schematic ones |

Outside signoff, benches/sim.py takes a drawn cell from build/extracted (`make extract`) as signoff takes it from its own extraction. The noise budget's ring node names (stage1p, vbn, sel0 and the rest) are nets of the ring level, which keep their names in the flat extraction.

## Why this partition

| Fact | What it fixed |
|---|---|
| an extracted netlist is flat | no run can take one cell out of the extracted ring, so the decks that hold one cell take it from its schematic |
| a listed parent hides its child's layout | the two cells can't be listed drawn beside a drawn ring, so they are listed without a layout key |
| LVS refuses ideal elements | the wire estimates left cells/replica_bias.sch and spice/ring_oscillator.spice |
| the routing between cells is in neither cell's own extraction | drawing the two cells as listed leaves would lose the routes or need an ideal element in a matched schematic, so the ring is listed whole |

## The replica loop probe

The osc bench breaks the replica loop at the replica tail's gate in its own copy of the netlist. In the flat extraction the tail is eight fingers under Magic's names (X17, X168 and so on), with drain and source swapped on half of them. benches/osc.py finds them by their nets: every nfet with drain or source on xbias_rtail and its gate off the supplies. The replica pair on the same net has its gates at vdd. All eight must share one gate net (xbias_vbn_drive), or the bench stops.
