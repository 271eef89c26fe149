# edge_combiner: input position of the OR gate spread the edges

The first edge_combiner ORed the eight pulses with two NAND4 gates and a NOR2. A pulse that starts on an input far down the NAND4's nfet stack must also charge the stack's inner nodes, which the output reaches through the fets that are still on. In a lock run of the dll bench at tt (schematic) the delay from each even tap to the combined edge was 268, 333, 357 and 386 ps for the four inputs of one NAND4 and 292, 339, 369 and 394 ps for the other. That 126 ps spread went straight into the edge spacing.

The OR is now a tree of two-input gates in which each gate has both stack orders in parallel (symmetric NAND2 and NOR2). Every pulse then meets the same stack on its way to the output.

In a lock run at tt with the tree (the bench's deck with trtol = 1, schematic) the delays from taps 2 to 14 lie within 2 ps of each other (366.8 to 368.7 ps). The path from tap0 is 12 ps faster, because ref_buffer drives a sharper edge than a tap driver.
