# Wide bands hide two swapped band bits

The ring's bands each span about 3.3 to 1 across the vctl window while adjacent bands sit only about 7 % apart (tuning curves at tt from `make plots`, schematic: band 0 runs from 1196 MHz at 0.45 V to 357 MHz at 1.15 V, band 1 from 1291 to 569 MHz). The smallest overlap is 29.7 % at tt.

The planned fault for the overlap row swaps two band bits in ring_oscillator. With these curves it can't fail the row: recomputing the overlap from the same tt curves in the swapped code order gives 24.1 % (bits 0 and 1), 11.8 % (bits 0 and 2) and 19.7 % (bits 1 and 2), all above the 5 % limit. So the fault is not planted yet, and it stays on the pending list.

The same span is why |Kvco|/f runs from 0.32 to 2.0 per volt over the window at tt, wider than the pump code's reach of 0.35 to 2.2 per volt at some corners. The fix is in the ring: less of each load tuned by vctl and more bands, so that each band spans about 1.35 to 1 and adjacent bands overlap by about 10 %. Then a swapped bit leaves a gap between bands, and the gain stays near 1 per volt.
