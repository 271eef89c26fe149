* koulock delay line: eight dll_stage, dll_detector and dll_pump
* tap0 and in are one net. A SPICE level can't join two of its ports without a
* device, so tap0 is left open here and the parent ties it to in.

.subckt delay_line in dll_hold ibias tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 vdd vss

* stages
xstage0 in nbias pbias tap1 tap2 vdd vss dll_stage
xstage1 tap2 nbias pbias tap3 tap4 vdd vss dll_stage
xstage2 tap4 nbias pbias tap5 tap6 vdd vss dll_stage
xstage3 tap6 nbias pbias tap7 tap8 vdd vss dll_stage
xstage4 tap8 nbias pbias tap9 tap10 vdd vss dll_stage
xstage5 tap10 nbias pbias tap11 tap12 vdd vss dll_stage
xstage6 tap12 nbias pbias tap13 tap14 vdd vss dll_stage
xstage7 tap14 nbias pbias tap15 tap16 vdd vss dll_stage

* loop
xdetector in tap16 dll_hold early late vdd vss dll_detector
xpump early late dll_hold ibias control nbias pbias vdd vss dll_pump

.ends delay_line
