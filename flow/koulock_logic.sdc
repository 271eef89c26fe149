# koulock_logic: ref_clk, mon_clk and the crossings between them

# Clocks
create_clock -name ref_clk -period 32 [get_ports ref_clk]
create_clock -name mon_clk -period 10 [get_ports mon_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates, every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register port and outputs, 20 % of ref_clk
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 6.4 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 6.4 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# Asynchronous inputs. rst_n and the strap warm reach only the reset
# synchronisers' reset pins and the sequencer's start, and wide only its
# two-flop synchroniser. They keep a bound of one mon_clk period, with no
# hold check. The zero input delay gives the bound a start.
set asynchronous_inputs [get_ports {rst_n warm wide}]
set_input_delay -clock ref_clk 0 $asynchronous_inputs
# bound on asynchronous inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 10
# no hold on asynchronous inputs
set_false_path -hold -from $asynchronous_inputs

# Crossings, as koulock_monitor builds them. To mon_clk: the Gray gate phase
# and acknowledge, each bit into a two-flop synchroniser. To ref_clk: request
# into a two-flop synchroniser, and the 16-bit count, which is held still while
# request is up and taken only after request_sync. No clock groups: they would
# drop the bound that the count bus and the Gray pair need. One mon_clk period
# keeps the two phase bits within one sample of each other, and the count
# settled well before request has passed its two ref_clk stages (64 ns).
# OpenSTA's -ignore_clock_latency is the bound between the registers alone.
# bound ref_clk to mon_clk
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks mon_clk] 10
# bound mon_clk to ref_clk
set_max_delay -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk] 10
# no hold across the crossings
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks mon_clk]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]
