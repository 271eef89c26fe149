# koulock design

koulock multiplies a 31.25 MHz reference by N = 16, 24 or 32 to give 500, 750 or 1000 MHz on SKY130 at 1.8 V. Two loops share one ring oscillator and one filter. A wide loop of about 20 MHz compares the prescaler output with a 250 MHz clock that a delay-locked loop builds from the reference, so acquisition after a channel change takes about a microsecond. Once the wide loop is close, the lock indicator hands the oscillator to a narrow loop of about 2 MHz at the reference, which sets the jitter. Both loops compare edges that passed through copies of the same flop, so they null at the same oscillator phase and the handover does not disturb the phase.

This document follows the blocks as they are built. Every figure names the run that made it and says whether it comes from the model, the schematic or an extracted layout. At this stage every figure is from the schematic (xschem netlists with junction areas and estimated wire loads), and there is no model and no layout yet.

## Hierarchy

| Level | File | Contents |
|---|---|---|
| koulock | spice/koulock.spice | every block below, wired as in the block diagram of the README |
| ring_oscillator | spice/ring_oscillator.spice | three delay_cell and replica_bias |
| delay_line | spice/delay_line.spice | eight dll_stage, dll_detector and dll_pump |
| leaf cells | cells/NAME.sch and NAME.sym | one xschem schematic per block, netlisted by make into build/netlist |

## Top-level ports

| Port | Direction | Meaning |
|---|---|---|
| ref_in | in | 31.25 MHz reference |
| band0, band1, band2 | in | ring band, 0 slowest |
| psel0, psel1 | in | prescaler ratio P - 2 |
| code0 to code6 | in | pump code, Icp1 = code x 2 uA |
| align | in | divider8 reloads while align and wide are both high |
| dll_hold | in | delay line held at minimum delay |
| force_wide | in | presets the lock indicator to wide |
| pumps_off | in | both pumps off, for band search and gain counts |
| preset0, preset1 | in | vctl preset: off, 0.42, 0.50 or 0.58 of vdd |
| clk_out | out | synthesizer output, into 100 fF |
| ref_clk | out | buffered reference, clocks the logic |
| mon_clk | out | prescaler output divided by 4, for the frequency monitor |
| wide | out | lock indicator, high in acquisition |
| vdd, vss | supply | 1.8 V +-5 % |

The logic that drives the inputs is not built yet. In the loop bench the inputs are held by sources at the values that the sequencer would store for channel 2.
