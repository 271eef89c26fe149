# The whole ring's first draw

The first draw of the ring core with its replica bias in layout/ring_oscillator.tcl matched LVS and passed extraction. The kit's KLayout deck found no error. Magic's full rules found one error, at RZERO. signoff's figures for that draw are ring_oscillator.area_um2 = 49,537 and ring_oscillator.wiring_fF = 2459.6, from the extracted layout, run through a working configuration with `signoff run --only drc,lvs,pex`. These are the failures met on the way, each with its cause and fix. With RZERO mended the drawn ring passes signoff/ring_oscillator.toml whole (Ring layout in the design document).

| Failure | Cause | Fix |
|---|---|---|
| LVS: CF 1600 um2 against 1681, RF and RFN L 32 against 35, RL1 54 against 55, RL2 44 against 45 | Tcl divided the netlist's whole-number sizes as integers (41/2 gave 20), as in the delay cell before | every division of a size in double |
| LVS: one MIM too many, two nets open | the kit's MIM generator joins an array's units only within each column, so the 2 x 2 CF was two capacitors | each unit of the lowest row gets its own strips to both plates |
| DRC: capm.11 in Magic, capm.2b_a and m3.6 in KLayout | metal 3 pads too near the bottom plate, MIMs 1 um apart, pads under 0.24 um2 | pads 2 um below the plates and 0.38 x 0.66 um, MIMs 2 um apart |
| LVS: RNF W 2.85 against 2.8 | 2.8 um is not a kit width, and the nearest one was drawn | a width between the kit's is drawn as parallel copies of one kit width, here 8 x 0.35 um |
| DRC: P+poly.1a at RZERO, in Magic only | for L 0.5 um the kit's generator draws a body 0.34 um long, and Magic checks it against 0.35 um both ways | RZERO's L is 0.52 um in the schematic, about 1 % more resistance, and Magic's rules pass |
| every resistor extracted as res_generic_po, rpm.1a and urpm.1a in KLayout | Magic leaves out the resistor implants from a second GDS written in the same run with the same resistor cells | ring_oscillator.gds is written by a Magic run of its own |
| stage 3's outn open, a metal 2 spacing error beside it | the swapped output tap fell outside the outn track's span | output taps are chosen only where both output tracks run |
| metal 3 under its minimum area on short legs and via stacks | the stacks were drawn at the via's own size | pads of at least 0.24 um2 |
