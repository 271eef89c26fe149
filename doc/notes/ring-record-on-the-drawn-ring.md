# The ring record on the drawn ring

The model bench stopped at tt on the first run of the drawn ring with "only 2 rising edges, need 3" (`signoff sim signoff/koulock.toml model --corner tt`, extracted ring). Its parameter set runs the ring table at every band from vctl 0.05 V to the window's top, and each point is a ring record of calibration.ring_record: ring_clk from 40 to 52 ns after the kick. Band 0 at the window's top reads 222.9 MHz on the extracted ring at tt (osc bench, same tree), against 248.5 MHz on the schematic, so 12 ns holds 2.7 periods and, by phase, two or three rising edges.

The record now starts at 36 ns, so its 16 ns hold three rising edges down to 187.5 MHz. ngspice still runs from 0, so the runs cost no more. The replica bias has settled by then: the osc bench's sweep, which reads from 8 ns after the kick, differs from the later half of its record by at most 0.026 % (signoff/pending, osc_sweep_settling). Every calibration and table run reads its frequency over this record, so the codes that the benches derive may move by a step where a frequency lay at a rounding edge.
