# Ring band slices as resistors stopped the top bands

The first delay cell switched each band slice (a pfet_01v8_lvt in parallel with the symmetric load) between vss and vdd at its gate. Switched on with its gate at vss, a slice sits in triode across the whole swing and is a linear resistor. Seven slices in parallel pulled the stage gain at the crossing below what a three-stage ring needs, so the top band did not start. In a prototype run of the ring netlist at tt (band 7, vctl 0.45 V) both ring outputs sat at 1.315 V with no oscillation, while band 0 ran.

The slices are now biased from a reference instead of being hard on. replica_bias makes vbpb with a diode-connected copy of one slice and a res_high_po to vss (about 20 uA, vbpb at 0.44 V in an operating point at tt with band 3 and vctl 0.8 V, schematic). A transmission gate puts each sel line at vbpb (band bit high) or a pfet pulls it to vdd (band bit low). Each slice then carries at most about its 20 uA and adds far less conductance than a hard-on slice, so the symmetric load keeps enough gain, and the replica raises the tail current to hold the swing at vctl. In the osc bench at tt and ss_hot (`python3 -m benches osc --corner tt`, schematic) every band oscillates from vctl 0 V to the top of the window, and at ff_cold from 0.2 V.
