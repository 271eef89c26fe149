# The flat extraction's cost

The first osc bench on the drawn ring took 1081 CPU-s at tt (`signoff sim signoff/koulock.toml osc --corner tt`, Magic's extraction as signoff writes it) against 392 on the schematic ring in the rehearsal of c8de39c. Every transistor finger of the layout is a device of its own in the flat extraction, 388 where the schematic has 60, and ngspice evaluates each one. The loop, step and model benches run the same ring for longer, so CI would have grown by about half.

Fingers on the same four nets with the same model, W and L are one device with m copies, which both ngspice and signoff's match take. benches/extraction.py writes that netlist (`make extract`), with each copy at the fingers' mean junction areas and perimeters, and signoff/koulock.toml names it with `extracted`. On band 7's sweep point at tt the merged ring ran 1360.229399 MHz and 3.645150 mA, the same as the full extraction to those digits, in 16.7 CPU-s against 44.2. The osc bench then took 513 CPU-s at tt in the rehearsal of 6134f43.
