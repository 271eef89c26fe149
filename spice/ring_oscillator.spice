* koulock ring oscillator: three delay cells and their replica bias
* ibias takes 20 uA from beta_bias, which sets the band slices' current with vctl's share.
.subckt ring_oscillator vctl band0 band1 band2 ibias outp outn vdd vss
xbias vctl band0 band1 band2 ibias vbn vbpb sel0 sel1 sel2 vdd vss replica_bias

* the third stage is crossed to close the loop with an inversion
xstage1 outp outn stage1p stage1n vbn vbpb sel0 sel1 sel2 vdd vss delay_cell
xstage2 stage1p stage1n stage2p stage2n vbn vbpb sel0 sel1 sel2 vdd vss delay_cell
xstage3 stage2p stage2n outn outp vbn vbpb sel0 sel1 sel2 vdd vss delay_cell

.ends ring_oscillator
