# ring_to_cmos lost the ring at the ends of vctl

The ring swings from vdd down to about vctl, so its common mode moves from about 0.8 V (vctl 0 V) to 1.5 V (top of the window). Two converters failed on this range in prototype runs of the ring with the converter and the prescaler at tt.

A pfet-input level shifter (ring nodes on the pfet gates, cross-coupled nfets below) latched in one state, because at the top of the window the pfets see only 0.3 to 0.65 V of gate drive and cannot overpower the cross-coupled nfets. A version with nfet source followers ahead of an nfet pair worked in the window but failed at vctl 0 V and 0.45 V in band 7. There the followers shifted the low ring level to about 0 V, the pair's tail collapsed and the output stuck high.

The converter now takes the ring nodes straight onto an nfet_01v8_lvt pair with triode pfet loads. The restoring inverters after the pair have an lvt pull-up and a weak pull-down, so their trip point (about 1.3 V) sits inside the pair's output swing at every vctl. A cross-coupled inverter pair between the two restored phases sets the duty. In the osc bench at tt (`python3 -m benches osc --corner tt`, schematic) the converter output is rail to rail with a duty of 45.4 to 51.3 % over every band at the window ends and middle.

## Too slow at ff_cold

The first osc bench run at ff_cold (`python3 -m benches osc --corner ff_cold`, schematic) found the converter too slow for the fast corner. In band 7 at vctl 0.45 V the ring ran at 2.44 GHz and the converter output swung only from 0.74 to 1.89 V, so the prescaler lost edges. At vctl 0 V every band failed in the same way. The pair's tail current was doubled (320 uA from eight copies of the 40 uA reference) and its triode loads were made twice as wide, which keeps the same swing at twice the bandwidth.
