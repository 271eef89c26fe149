# The co-simulated logic's start lengthened the settling run

## Failure

The loop bench's settling run first took the control logic co-simulated (koulock_logic through d_cosim) with the run lengthened by five reference periods, 1.16 us in all, so that the loop kept the microsecond after force_wide that it had when a source raised force_wide at 1 ns. That run cost 11 % more CPU time than the run with sources, against an aim of 10 %.

| Settling run at tt, schematic, the three decks side by side on one core each | Length | CPU-s |
|---|---|---|
| logic outputs held by sources, force_wide at 1 ns | 1.0 us | 482.6 |
| logic co-simulated | 1.16 us | 535.5 |
| logic co-simulated | 1.0 us | 461.8 |

## Cause

The logic can't raise force_wide before the sixth reference edge after rst_n rises: two edges for the reset synchroniser, one for the start state that enters the warm idle, and one for each of the three register writes (band_code, pump_code, control). force_wide rises 5.05 periods (161.5 ns) after rst_n at tt, and the run had been lengthened by that much.

## Fix

The run ends at 1.0 us again, 0.84 us after force_wide. The first co-simulated runs' records (loop bench at each corner, schematic), cut at 1.0 us and judged by the bench's rest judge, read the loop at rest at every corner, and the runs of 1.0 us that followed read the same figures:

| Corner | Drift at 1.0 us, ps a cycle | Mean phase error at 1.0 us, ps | At rest from |
|---|---|---|---|
| tt | -1.03 | -5.5 | 0.90 us |
| ss_hot | -1.20 | 1.5 | 0.95 us |
| ff_cold | -0.80 | -14.9 | 0.80 us or sooner |

The run with sources needed more of its microsecond: its tt record cut at 0.84 us after force_wide drifts 4.02 ps a cycle, and it comes to rest only from 0.95 us (drift 2.26 ps a cycle at 1.0 us). Why the co-simulated run settles sooner was not analysed. The two differ in the 161.5 ns before force_wide, where the logic holds the pumps off while the reference side and the oscillator run on, and so in the phase at which acquisition starts. A co-simulated run that is not at rest at 1.0 us goes on by the bench's continuations of 12 periods, which cost more than the periods saved.

## The sixth edge, and codes written in a held reset

force_wide rose after the sixth edge, 5.05 periods after rst_n, where a warm start should take at most five. The stored codes took port writes only in the warm idle, which START enters on the third edge, so the band went in on the fourth. The sequencer now opens the codes to the port in START as well when warm is high (codes_open in logic/koulock_sequencer.sv), so the band goes in on the third edge, the pump code on the fourth and the control write on the fifth. The logic bench's case warm_start_quick writes the three on those edges and checks force_wide within five edges of the release and the written band and code on the top's pins. Against the logic before the change it read band 0 where 2 was written, since the band write was refused.

The first cut of that change opened the codes in START alone, and the reset test (logic/bench/reset_test.sv) read one wrong value: the sequencer sits in START while rst_n is held low, and a warm reset leaves the codes' own reset released, so a random port write in the held reset changed pump_code 0 from 127 to 95. codes_open now also needs the synchronised reset released, and the reset test reads 0 unknown and 0 wrong again.

| Run (logic co-simulated, schematic, `signoff sim signoff/koulock.toml loop --corner tt`) | Reference edges to force_wide | Periods from rst_n |
|---|---|---|
| codes open from the warm idle | 6 | 5.05 |
| codes open from START | 5 | 4.05 |

The final deck, the tt settling run of the clean-clone rehearsal of 5e1cbaa with force_wide after the fifth edge, run again beside the deck with sources on one core each with nothing else on the machine:

| Settling run at tt, schematic | Length | CPU-s |
|---|---|---|
| logic outputs held by sources, force_wide at 1 ns | 1.0 us | 507.7 |
| logic co-simulated, force_wide after the fifth edge | 1.0 us | 539.4 |

The co-simulated run costs 6.2 % more here, within the aim of 10 %. The pair of decks of the sixth-edge start read 461.8 against 482.6 in the same way, so two runs of one deck on this machine differ by some 5 %.
