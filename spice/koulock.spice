* koulock clock synthesizer, top level

.subckt koulock ref_in band0 band1 band2 psel0 psel1 code0 code1 code2 code3 code4 code5 code6
+ align dll_hold force_wide pumps_off preset0 preset1 clk_out ref_clk mon_clk wide vdd vss

* bias
xbias bias_line bias_indicator bias_converter bias_output bias_ring vdd vss beta_bias
xpump_reference pump_bias vdd vss pump_reference

* reference, delay line and combined clock
* The line's input is its tap 0, so ref_clk takes both ports.
xref_buffer ref_in ref_clk vdd vss ref_buffer
xline ref_clk dll_hold bias_line ref_clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 vdd vss delay_line
xcombiner ref_clk tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ combined vdd vss edge_combiner
xretimer combined tap15 ref_retimed vdd vss ref_retimer

* phase detectors and lock indicator
xpfd_wide combined prescaled up_wide dn_wide vdd vss pfd
xpfd_narrow ref_retimed divided up_narrow dn_narrow vdd vss pfd
xindicator up_wide dn_wide force_wide bias_indicator wide vdd vss lock_indicator

* pumps and filter
xpump_narrow up_narrow dn_narrow wide pumps_off code0 code1 code2 code3 code4 code5 code6 pump_bias
+ narrow_output vdd vss pump_narrow
* The loop bench integrates the narrow pump's charge through this source.
vnarrow_current narrow_output vctl 0
xpump_wide up_wide dn_wide wide pumps_off code0 code1 code2 code3 code4 code5 code6 pump_bias vctl
+ vdd vss pump_wide
xfilter vctl wide preset0 preset1 vdd vss loop_filter

* oscillator
xring vctl band0 band1 band2 bias_ring ring_p ring_n vdd vss ring_oscillator
xconverter ring_p ring_n bias_converter ring_clk vdd vss ring_to_cmos
xoutput ring_p ring_n bias_output clk_out vdd vss output_buffer

* dividers
xprescaler ring_clk psel0 psel1 prescaled vdd vss tspc_prescaler
xdivider prescaled ref_clk align wide divided vdd vss divider8
xmonitor prescaled mon_clk vdd vss monitor_divider

.ends koulock
