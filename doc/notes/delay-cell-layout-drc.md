# Delay cell layout: DRC of the first drawing

Magic's full rules found 916 errors in the first drawing, nearly all via.5a: a via1 of 0.26 um on a metal 1 stripe of 0.23 um has the 0.055 um enclosure on every side but not the 0.085 um on one pair of sides. Every via1 now gets a metal 1 pad 0.06 um longer along its stripe or strap, which the stripe already covers except at a strap's end.

The rest were met1.2 spacing and met1.6 area errors at the loads' diodes. The script spread the load row's two tracks over the tallest load finger (3.29 um), so on the 1.2 um diode the source and drain vias fell outside the diffusion, beside the gate contact. The tracks now spread over the narrowest finger of their row, 0.6 um apart on the diode. The cell then read zero errors in Magic's full rules and in the kit's KLayout deck (`make layout-check`).
