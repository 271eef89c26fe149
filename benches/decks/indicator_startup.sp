* Start-up of beta_bias: one copy powered up from 0 V, one with every node starting at supply
* The zero copy's supply ramps from 0 V over 200 ns. The high copy sits on the full supply with
* its outputs and internal nodes set to supply by .ic, from which the bench starts (uic).
* Each output sinks from a kit pfet diode through an ammeter. The bench reads the settled currents.
.param supply=1.8

vsupply vdd 0 {supply}
vramp ramp 0 pwl(0 0 200n {supply})

* copy powered up from 0 V
xzero zero_line zero_indicator zero_converter zero_output zero_ring ramp 0 beta_bias
vzero_line zero_line zero_line_load 0
xzero_line_load zero_line_load zero_line_load ramp ramp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vzero_indicator zero_indicator zero_indicator_load 0
xzero_indicator_load zero_indicator_load zero_indicator_load ramp ramp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vzero_converter zero_converter zero_converter_load 0
xzero_converter_load zero_converter_load zero_converter_load ramp ramp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vzero_output zero_output zero_output_load 0
xzero_output_load zero_output_load zero_output_load ramp ramp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vzero_ring zero_ring zero_ring_load 0
xzero_ring_load zero_ring_load zero_ring_load ramp ramp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* copy starting with every node at supply
xhigh high_line high_indicator high_converter high_output high_ring vdd 0 beta_bias
vhigh_line high_line high_line_load 0
xhigh_line_load high_line_load high_line_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vhigh_indicator high_indicator high_indicator_load 0
xhigh_indicator_load high_indicator_load high_indicator_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vhigh_converter high_converter high_converter_load 0
xhigh_converter_load high_converter_load high_converter_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vhigh_output high_output high_output_load 0
xhigh_output_load high_output_load high_output_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
vhigh_ring high_ring high_ring_load 0
xhigh_ring_load high_ring_load high_ring_load vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* every node of the high copy at supply
.ic v(high_line)={supply} v(high_line_load)={supply} v(high_indicator)={supply} v(high_indicator_load)={supply}
+ v(high_converter)={supply} v(high_converter_load)={supply} v(high_output)={supply} v(high_output_load)={supply}
+ v(high_ring)={supply} v(high_ring_load)={supply}
+ v(xhigh.vbn)={supply} v(xhigh.vbp)={supply} v(xhigh.vr)={supply} v(xhigh.start)={supply}
