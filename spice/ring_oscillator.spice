* koulock ring oscillator: three delay cells and their replica bias
* ibias takes 20 uA from beta_bias, which sets the band slices' current with vctl's share.
.subckt ring_oscillator vctl band0 band1 band2 ibias outp outn vdd vss
xbias vctl band0 band1 band2 ibias vbn vbpb sel0 sel1 sel2 vdd vss replica_bias

* the third stage is crossed to close the loop with an inversion
xstage1 outp outn stage1p stage1n vbn vbpb sel0 sel1 sel2 vdd vss delay_cell
xstage2 stage1p stage1n stage2p stage2n vbn vbpb sel0 sel1 sel2 vdd vss delay_cell
xstage3 stage2p stage2n outn outp vbn vbpb sel0 sel1 sel2 vdd vss delay_cell

* Wiring between cells, an estimate until the ring is drawn whole: about 40 um of metal 1 and 2 from
* each output to the next pair, 80 um on the crossed return from stage 3, at about 0.12 fF/um with the
* fringe to neighbours. One estimate on each stage output net, as the cell carried it.
cwire_stage1p stage1p vss 15f
cwire_stage1n stage1n vss 15f
cwire_stage2p stage2p vss 15f
cwire_stage2n stage2n vss 15f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
.ends ring_oscillator
