# Delay-locked loop and edge combiner

The delay-locked loop turns the 31.25 MHz reference into sixteen taps spaced 2 ns apart, and the edge combiner turns the taps into the 250 MHz clock for the wide PFD and ref_retimer. ref_buffer drives the line input, which is also tap0. Eight dll_stage cells follow, each with two current-starved inverters, so tap 2k+1 is the inverted output of the first inverter of stage k and tap 2k+2 the output of its second. dll_detector compares tap16 with tap0, and dll_pump integrates the difference on a 5 pF MIM capacitor (control) and turns it into the bias of the starving fets. In lock tap16 rises exactly one reference period after tap0, and every stage takes 4 ns.

## Stage

Each inverter steers a fixed current either onto its output or into a dump fet, so the large starving fets (nfet 4/5 um, pfet 20/3 um) stay saturated and share no charge with the output. The output is a slow ramp, and two static inverters restore it before it leaves the stage as a tap. The next inverter is driven from the restored tap, so every inverter in the line, stage 0 included, sees a sharp input edge.

The starving current is the sum of a fixed part from the 20 uA bias (MPMIN) and a part that MPV draws from control. Low control means a large current and minimum delay. At control = vdd only the fixed part flows, which bounds the line below 64 ns, two reference periods.

## Detector

dll_detector is a tri-state PFD of two rising-edge flops with their data tied high and a reset through two inverters. A third flop, cleared by dll_hold, is set by the first tap16 edge after release and only then lets the reference flop leave reset. The detector therefore pairs each line edge with the next reference edge, and a line released from minimum delay (under 20 ns) can only lengthen towards one period. early means tap16 came first and lengthens the line. late shortens it.

## Pump and bias

The up and down currents (30 uA each, 2 um long mirrors of the 20 uA bias) are steered between control and a park node. A pfet-input follower holds park at the control voltage, so the switched nodes never move on switching. A 1 pF MIM capacitor from ibias to vdd keeps the pump's steps off the line bias, which shares the ibias diode. dll_hold pulls control to vss, which is minimum delay. The capacitor returns to vdd because MPV's gate drive is vdd less control.

The bias diodes (MNBD, MPBD) are four stage units each, which keeps the pbias pole near 25 ns although the sixteen starving pfets put about 5 pF on that node.

## Edge combiner

Pulse k is tap 2k AND tap 2k+1. It starts when tap 2k rises and ends when tap 2k+1 falls, about 2 ns later. The eight active-low pulses are ORed in a tree of two-input gates with both stack orders in parallel, so every pulse meets the same stack. The combined clock's reference-aligned edge comes from tap0 and not through the line.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| ref_buffer | in out vdd vss | Two inverters, output 4/8 um |
| delay_line | in dll_hold ibias tap0 ... tap16 vdd vss | SPICE level. tap0 is in, and the parent ties them together |
| dll_stage | in nbias pbias middle out vdd vss | middle is the odd tap, out the even tap |
| dll_detector | reference feedback hold early late vdd vss | reference is tap0, feedback is tap16 |
| dll_pump | early late hold ibias control nbias pbias vdd vss | ibias takes 20 uA through a pfet diode |
| edge_combiner | tap0 ... tap15 out vdd vss | out drives about 20 fF |

## Bench

benches/dll.py drives ref_buffer from a pulse source through 300 Ohm with 100 ps edges and loads the reference net with 13 fF for the logic clock and divider8. ibias comes from a kit nfet mirror of an ideal 20 uA source, which only the bench uses. The combiner drives ref_retimer's clock (data from tap15) and a 10 fF wide PFD input, and the retimer output carries 10 fF. dll_hold is high for 50 ns and the run goes on for 26 reference periods after release, with at most 80 ps a step and a truncation tolerance of 1 (trtol), because the default let tap16 move by 100 ps from cycle to cycle. Two 70 ns runs with control forced to vss and to vdd give the delay range.

| Figure | Meaning |
|---|---|
| edge_error_ps | Worst deviation of the combined clock's rising-edge spacing from 4 ns over the last 4 reference periods |
| lock_cycles | Reference cycles from release until the tap16 error stays within 100 ps of the value it settles to (the median of the last 6 edges) to the end of the run |
| static_error_ps | Mean of tap16 less the nearest reference edge over the last 6 edges, positive when tap16 is late |
| stage_min_ns, stage_max_ns | Line delay over 8 with control forced to vss and to vdd |

## Results

All figures are from the schematic, made by `python3 -m benches dll --corner NAME` without mismatch. The lock run is build/bench/dll/NAME/lock, and the range runs are min and max beside it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| edge_error_ps | 62.6 | 79.1 | 72.9 |
| lock_cycles | 16 | 19 | 13 |
| static_error_ps | 47.7 | 60.4 | 33.7 |
| stage_min_ns | 1.77 | 2.06 | 1.42 |
| stage_max_ns | 7.64 | 7.50 | 7.71 |
| CPU time of the bench | 426 s | 378 s | 454 s |

In lock the spacings repeat from one period to the next within about 10 ps at tt and ss_hot and within about 50 ps at ff_cold. Two errors are systematic at every corner. The spacing from the reference-aligned edge to the next is about 60 ps long, because stage 0 is about 60 ps slower than the others. The spacing that closes the period is 55 to 80 ps short at tt and ss_hot, which is mostly the static error (tap16 late by 48 ps at tt).

## Open items

- The bench takes 6.3 to 7.6 CPU-minutes a corner, against about 3 for the mismatch runs of signoff. The lock run alone is 5.4 to 6.5 minutes.
- The static error is 34 to 60 ps. A detector and pump run with coincident inputs shows a balance point 56 ps from coincidence at tt, so it sits in the pump and is only partly explained.
- Stage 0 is about 60 ps slower than the other stages. The cause is not found yet. A 1 pF capacitor on ibias did not change it.
- The mismatch runs of signoff have not been made.
- delay_line lists in and tap0 as two ports of one net. A SPICE level can't join them without a device, so the parent must tie both to ref_buffer's output.
