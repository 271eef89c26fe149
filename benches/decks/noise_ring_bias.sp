* The ring's frequency from its bias nodes, beside noise_ring_cell.sp, in GHz
* Each bias node's weight is the ring's sensitivity to it, in GHz per volt, from the bench's steps of
* that node with the others held. The controlled sources are noiseless, so .noise of a weighted sum
* counts the correlation of the nodes, which a replica device's noise reaches together.
.param weight_vbn=0
.param weight_vbpb=0
.param weight_sel0=0
.param weight_sel1=0
.param weight_sel2=0
* vbpb's weight with the select lines of the band's set bits, as though they followed vbpb exactly
.param weight_follow_vbpb=0

* vbn and vbpb, then the band select lines as well, on the replica fed from beta_bias (bias_all)
eweight_vbn core_vbn 0 vbn 0 {weight_vbn}
eweight_vbpb bias_core core_vbn vbpb 0 {weight_vbpb}
eweight_sel0 all_sel0 bias_core sel0 0 {weight_sel0}
eweight_sel1 all_sel1 all_sel0 sel1 0 {weight_sel1}
eweight_sel2 bias_all all_sel1 sel2 0 {weight_sel2}

* vbn and vbpb with the select lines following vbpb, on the replica fed from beta_bias
efollow_vbn follow_vbn 0 vbn 0 {weight_vbn}
efollow_vbpb bias_follow follow_vbn vbpb 0 {weight_follow_vbpb}

* the same two sums on the replica with the noiseless reference
equiet_follow_vbn quiet_follow_vbn 0 quiet_vbn 0 {weight_vbn}
equiet_follow_vbpb quiet_bias_follow quiet_follow_vbn quiet_vbpb 0 {weight_follow_vbpb}
equiet_vbn quiet_core_vbn 0 quiet_vbn 0 {weight_vbn}
equiet_vbpb quiet_bias_core quiet_core_vbn quiet_vbpb 0 {weight_vbpb}
equiet_sel0 quiet_all_sel0 quiet_bias_core quiet_sel0 0 {weight_sel0}
equiet_sel1 quiet_all_sel1 quiet_all_sel0 quiet_sel1 0 {weight_sel1}
equiet_sel2 quiet_bias_all quiet_all_sel1 quiet_sel2 0 {weight_sel2}
