* koulock top at channel N with the control logic co-simulated through d_cosim
* The logic is koulock_logic in the wrapper logic/cosim/koulock_cosim.sv, built by make cosim. The
* bench adds the logic's .model line (its library and output delay), and the sources of rst_n,
* warm and the register port (reg_we, reg_addr0..3, reg_wdata0..7).
.param supply=1.8
.param logic_threshold=0.9
.param logic_edge=100p

vsupply_chip vdd 0 {supply}

* Logic inputs at a CMOS input's switching point. The bridge adds nothing of its own: the logic's
* delay from ref_clk to its outputs is d_cosim's, a flop's clock to output.
alogic_inputs [ref_clk rst_n warm mon_clk wide reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [logic_ref_clk logic_rst_n logic_warm logic_mon_clk logic_wide logic_reg_we
+ logic_reg_addr3 logic_reg_addr2 logic_reg_addr1 logic_reg_addr0 logic_reg_wdata7 logic_reg_wdata6
+ logic_reg_wdata5 logic_reg_wdata4 logic_reg_wdata3 logic_reg_wdata2 logic_reg_wdata1 logic_reg_wdata0]
+ logic_input
.model logic_input adc_bridge(in_low={logic_threshold} in_high={logic_threshold} rise_delay=1p fall_delay=1p)

* logic, one input and one output vector from the most significant bit
alogic [logic_ref_clk logic_rst_n logic_warm logic_mon_clk logic_wide logic_reg_we
+ logic_reg_addr3 logic_reg_addr2 logic_reg_addr1 logic_reg_addr0 logic_reg_wdata7 logic_reg_wdata6
+ logic_reg_wdata5 logic_reg_wdata4 logic_reg_wdata3 logic_reg_wdata2 logic_reg_wdata1 logic_reg_wdata0]
+ [logic_band2 logic_band1 logic_band0 logic_psel1 logic_psel0 logic_code6 logic_code5 logic_code4
+ logic_code3 logic_code2 logic_code1 logic_code0 logic_align logic_dll_hold logic_force_wide
+ logic_pumps_off logic_preset1 logic_preset0 logic_locked] koulock_logic

* Logic outputs as a standard-cell flop drives the block's inputs. logic_edge is the whole 0 to vdd
* ramp, the flop's 20 to 80 % transition over 0.6. locked has no pin on the top and is recorded.
alogic_outputs [logic_band2 logic_band1 logic_band0 logic_psel1 logic_psel0 logic_code6 logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_align logic_dll_hold logic_force_wide
+ logic_pumps_off logic_preset1 logic_preset0 logic_locked]
+ [band2 band1 band0 psel1 psel0 code6 code5 code4 code3 code2 code1 code0 align dll_hold force_wide
+ pumps_off preset1 preset0 locked] logic_output
.model logic_output dac_bridge(out_low=0 out_high={supply} t_rise={logic_edge} t_fall={logic_edge})

* chip
xchip ref_in band0 band1 band2 psel0 psel1 code0 code1 code2 code3 code4 code5 code6
+ align dll_hold force_wide pumps_off preset0 preset1 clk_out ref_clk mon_clk wide vdd 0 koulock

* pin loads
cclk_out clk_out 0 100f
cmon mon_clk 0 5f
cref_clk ref_clk 0 5f
