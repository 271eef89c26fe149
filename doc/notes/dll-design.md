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

benches/dll.py drives the top's reference side, which benches/reference.py builds from benches/decks/reference_side.sp for this bench and the loop bench alike. ref_buffer takes a 31.25 MHz pulse source with 100 ps edges through 200 Ohm. The line's 20 uA bias comes from a kit nfet mirror (16/2 um, as beta_bias's output) of an ideal source, which only the benches use. The combiner drives ref_retimer (data from tap15), and the nets carry the top's loads: both PFDs (the wide one on the combined clock, the narrow one on the retimed reference, each with its other input low), divider8's reference input and 5 fF on ref_clk. Every run allows at most 80 ps a step, and the runs that measure hold the truncation tolerance (trtol) at 1, because the default let tap16 move by 100 ps from cycle to cycle.

### Nominal run

Without SIGNOFF_SEED the bench makes three runs. In the lock run dll_hold is high for 50 ns, and the run goes on for 26 reference periods after release. Two 70 ns runs with control forced to vss and to vdd give the delay range.

### Mismatch sample

With SIGNOFF_SEED set, as signoff sets it for each sample, the bench measures the edge spacing alone, from a start near the sample's own lock. Two runs with the control forced to 0.38 and 0.42 V time the first reference edge through the line from its operating point (default truncation tolerance, one period each). The control at which that delay is one period, found on the straight line through the two, starts a free run. Its detector starts as if tap16 had just come, so that it pairs every later tap16 edge with the next reference edge from the first period on. The line's bias takes about five periods to settle from its operating point, and the loop creeps after it for several more (doc/notes/dll-line-start-settling.md). The free run therefore settles for 16 periods and measures over the next 4. Every run of a sample has the same transistors in the same order, so the seeded header gives them all the same mismatch.

In both kinds of run the edge spacing is measured over 4 reference periods, and the run fails unless the control has moved by less than 0.5 mV over them, sampled at one phase of the reference. Half a millivolt is about 35 ps of line delay at tt.

| Figure | Run | Meaning |
|---|---|---|
| edge_error_ps | both | Worst deviation of the combined clock's rising-edge spacing from 4 ns over the last 4 reference periods |
| control_drift_mv | both | Largest less smallest control over those periods, half a spacing before each reference-aligned edge |
| static_error_ps | both | Mean of tap16 less the nearest reference edge, positive when tap16 is late: over the last 6 edges in the nominal run, over the measured periods in a sample |
| lock_control_v | both | Mean control at the end of the run |
| lock_cycles | nominal | Reference cycles from release until the tap16 error stays within 100 ps of the value it settles to (the median of the last 6 edges) to the end of the run |
| stage_min_ns, stage_max_ns | nominal | Line delay over 8 with control forced to vss and to vdd |
| start_control_v | sample | Control at the start of the free run |
| start_error_ps | sample | First tap16 edge of the free run less one period from the first reference edge |

## Results

All figures are from the schematic. The nominal figures come from `python3 -m benches dll --corner NAME` without mismatch. Its lock run is build/bench/dll/NAME/lock, and the range runs are min and max beside it.

| Figure (nominal run) | tt | ss_hot | ff_cold |
|---|---|---|---|
| edge_error_ps | 74.2 | 89.0 | 75.6 |
| lock_cycles | 15 | 18 | 16 |
| static_error_ps | 42.6 | 64.8 | 24.5 |
| control_drift_mv | 0.08 | 0.07 | 0.29 |
| lock_control_v | 0.395 | 0.396 | 0.440 |
| stage_min_ns | 1.76 | 2.06 | 1.42 |
| stage_max_ns | 7.60 | 7.42 | 7.68 |
| CPU time of the bench, of which the lock run | 469 s, 420 s | 432 s, 388 s | 444 s, 377 s |

The same lock run at ss_hot took 257 CPU-s in an earlier run under a lighter load. With the top's loads in place of the bench's former capacitors, a 200 Ohm source in place of 300 Ohm and a 16/2 um bias mirror in place of 4/2 um, the edge error rose from 62.6, 79.1 and 72.9 ps. In lock the spacings repeat from one period to the next within about 10 ps at tt and ss_hot and within about 50 ps at ff_cold, where tap16 moves by 10 to 50 ps from cycle to cycle. Two errors are systematic at every corner. The spacing from the reference-aligned edge to the next is 65 to 80 ps long, because stage 0 is slower than the others. The spacing that closes the period is short by about the static error.

The mismatch samples below were run outside signoff through the bench's sample path on signoff's header for each sample number (the kit's mismatch switch on and `.option seed=N`), because signoff's dll bench does not list pfd and divider8 yet. Each is three runs: two estimates and the free run of 16 settling and 4 measured periods.

| Corner, sample | edge_error_ps | static_error_ps | control_drift_mv | lock_control_v | CPU time |
|---|---|---|---|---|---|
| tt, 1 | 126.7 | 83.1 | 0.17 | 0.389 | 271 s |
| tt, 2 | 99.8 | 58.4 | 0.17 | 0.392 | 300 s |
| tt, 14 | 149.5 | 44.9 | 0.22 | 0.396 | 319 s |
| ss_hot, 1 | 157.3 | 123.0 | 0.04 | 0.391 | 272 s |
| ss_hot, 2 | 139.4 | 95.3 | 0.10 | 0.393 | 221 s |
| ss_hot, 3 | 119.6 | 93.8 | 0.07 | 0.396 | 235 s |
| ss_hot, 4 | 144.0 | 79.3 | 0.16 | 0.395 | 222 s |
| ff_cold, 1 | 102.9 | 67.0 | 0.28 | 0.434 | 347 s |
| ff_cold, 2 | 96.3 | 43.0 | 0.34 | 0.436 | 342 s |
| ff_cold, 3 | 70.7 | 40.4 | 0.21 | 0.439 | 368 s |

The CPU times were taken with six to eleven other ngspice runs on the machine's eight cores. Under that load an estimate run took from 9 to 37 CPU-s, so the times compare only roughly. Sample 14 at tt gave 150.8 ps in the former bench, from a lock from minimum delay over 26 periods. Sample 1 at ss_hot gave 155.0 ps after 14 settling periods and 156.2 ps after 26. At ff_cold the line wanders: in sample 1 tap16 moved between 25 and 75 ps late from period to period while the control moved by 0.4 mV, and the worst spacing of a period between 65 and 103 ps, so 14 settling periods gave 85.5 ps and 16 gave 102.9 ps.

The truncation tolerance matters at the 20 ps level. The nominal run at ff_cold with ngspice's default tolerance and at most 40 ps a step, 31 % less CPU time, gave an edge error of 53.9 ps against 75.6 ps, mostly in the stage 0 spacing. Which setting lies nearer a converged answer is not known.

## Open items

- A mismatch sample took 220 to 370 CPU-s under this session's load, not the 100 CPU-s planned, because a line started from rest needs some 16 periods to settle (doc/notes/dll-line-start-settling.md). It simulates 640 ns at the tight truncation tolerance and two estimates of 48 ns, against 882 ns for a lock from minimum delay, so it saves about a quarter.
- The static error is 25 to 65 ps. A detector and pump run with coincident inputs shows a balance point 56 ps from coincidence at tt, so it sits in the pump and is only partly explained.
- Stage 0 is slower than the other stages. The cause is not found yet. A 1 pF capacitor on ibias did not change it.
- pbias recovers from the edges into stage 0 over about 50 ns, and the line slows by 0.9 ns at tt while it does.
- delay_line lists in and tap0 as two ports of one net. A SPICE level can't join them without a device, so the parent must tie both to ref_buffer's output.
