# The ten-cycle transistor run could not fail

The loop bench's transistor run started vctl at the settling run's end state, where the transistor ring in the top ran about 0.1 % slower than the fitted oscillator. That is 32 ps of walk a reference cycle. The bench called the first correction right when vctl rose over the first cycle by any amount and the second phase error lay closer to zero than the first, which the walk alone supplies. A pump at half current, or a dead one, could pass. The count check could not fail either, because divider8 is clocked by the ring itself.

## Start at the top's own 1 GHz

The run now starts where the top's own ring runs at 1 GHz. A first alignment run of the whole top on transistors, with the pumps off, measures the ring's frequency from 60 ns after its kick (the replica bias has settled by then) at the oscillator table's lock voltage. vctl is moved by the table's slope to the target. A second alignment run at that vctl measures the ring again, finds a divider8 edge in steady counting and writes every node of the ring, converters, prescaler and dividers throughout, and the state is taken 3 ns before the edge. The first run lists those nodes. A third run, identical up to the edge, used to keep them there. It cost about 270 CPU-s at tt, and the state from the second run's record matched its 160 nodes to the last digit (tt, `signoff sim`, schematic). The edge has to be found at the start vctl itself: at ss_hot a 4.2 mV move of vctl changed how divider8 counted out of its operating point, and the edge found at the table's voltage was gone. The reference side takes its state from the line run as before (doc/notes/loop-transistor-run-start.md), so the retimed reference edge comes 200 ps after divider8's first edge.

At tt the top's ring ran at 997.86 MHz at the table's 0.8072 V, 2137 ppm slower than the ring_loads deck with its ideal bias sources. At 0.8048 V it ran at 1000.05 MHz (51 ppm), and the run starts there.

## Judge by the charge

The narrow pump's output now reaches vctl through a zero-volt source in the top (vnarrow_current), so the bench integrates the pump's charge. The first correction is judged over a window from 0.2 ns before divider8's first edge to 6 ns after it. The window opens after the narrow PFD has left its operating point, where up and dn are both high for the run's first 2 ns.

| Check | Condition |
|---|---|
| offset | the first phase error is negative (the feedback leads) |
| correction | the first cycle's change of phase error, less the ring's walk a cycle, exceeds both the walk and 20 ps |
| charge | the charge into vctl lies within 25 % of Icp (code x 2 uA) times the width of dn less the width of up |

The walk is the slope of the phase error over the ten cycles of a second transistor run from the same state with pumps_off high. That run must read not corrected (loop.pumps_off_corrected = 0). A dead pump fails the correction and the charge. A pump at half current fails the charge. A vctl step is no longer read, because vctl relaxes from C2 into C1 within about 12 ns.

## Results

From `python3 -m benches loop` at each corner on the schematic. The ff_cold run found its start with one alignment run fewer (the edge at the table's voltage, which held there) and had its charge window 1 ns before the edge; its charges were taken again from its waveforms with the bench's present window.

| Figure | tt | tt, pumps_off | ff_cold | ff_cold, pumps_off |
|---|---|---|---|---|
| start vctl, V | 0.8048 | 0.8048 | 0.7998 | 0.7998 |
| phase error in cycles 1 and 2, ps | -176.3, -92.2 | -175.4, -175.0 | -189.4, -32.4 | -185.8, -193.2 |
| walk, ps a cycle | | -0.79 | | -8.15 |
| first correction less the walk, ps | 84.9 | | 165.1 | |
| charge into vctl, fC | 23.66 | 0.00 | 24.58 | 0.00 |
| charge asked, fC | 17.57 | 17.52 | 9.64 | 9.43 |
| ring cycles per divider8 cycle | 32 in each of ten | 32 in each of ten | 32 in each of ten | 32 in each of ten |
| corrected | no (charge 1.35 times) | no | no (charge 2.55 times) | no |

The pumps_off runs read not corrected, so the judge can fail. The pumped runs fail it too: the correction is large and of the right sign, but the pump delivers 35 % more charge than asked at tt and 155 % more at ff_cold. At ss_hot (transistor chain alone, start 8 ppm from 1 GHz at 0.8512 V) the first correction is 51.5 ps less a walk of -1.54 ps a cycle, and the charge is 21.67 fC against 30.14 fC asked, 28 % short. Its pumps_off run also reads not corrected. That is a fault of pump_narrow, described in doc/notes/loop-first-correction-charge.md, and the loop bench reads not locked until it is mended. The walk at ff_cold, 8.15 ps a cycle (255 ppm), is what is left after one step of the table's slope at a gain of 1.78 per volt.
