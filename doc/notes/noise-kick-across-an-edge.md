# Noise bench: a kick that came during an edge gave a wrong ISF sample

The kick run takes the ring's impulse sensitivity from 0.5 fC kicks, each 20 ps long, by fitting the ring's rising edges before and after each kick. With the three ring node types taking turns eight cycles apart, one kick on ring_p had its centre 1.7 ps after a rising edge (0.6 degrees). Its sample read 0.12 against 0.90 for the same point of ring_n half a cycle on. ring_p's ISF then read 0.837 rms against 0.868 for ring_n, and differed from it by 15.7 % of its rms after the half cycle's shift (`python3 -m benches.noise --corner tt --symmetry`, schematic).

## Cause

The kick began 8 ps before that edge, so the edge moved by part of the kick's charge, and the fit took it as the last edge before the kick.

## Fix

The ISF fit takes the kick's width and leaves out an edge that comes during a kick: the edges before the kick end before it begins, and the settling edges count from its end. The same two records then give 0.865 and 0.868 rms, 3.2 % apart in shape. The kicks came back to nine cycles apart. At eight, the fitted edges after one kick end before the next kick begins only if that kick comes 10 ps or more after an edge. At nine they always do.
