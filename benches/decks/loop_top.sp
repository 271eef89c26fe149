* koulock top at channel N with the logic's outputs held by sources
* The bench includes the top (transistor or settling form), sets the start state and adds .control.
.param supply=1.8
.param band_bit0=0
.param band_bit1=0
.param band_bit2=0
.param psel_bit0=0
.param psel_bit1=1
.param code_bit0=0
.param code_bit1=0
.param code_bit2=0
.param code_bit3=0
.param code_bit4=0
.param code_bit5=0
.param code_bit6=0
.param pumps_off=0
.param force_start=1
.param force_stop=1

vsupply_chip vdd 0 {supply}

* logic outputs
vband0 band0 0 {supply*band_bit0}
vband1 band1 0 {supply*band_bit1}
vband2 band2 0 {supply*band_bit2}
vpsel0 psel0 0 {supply*psel_bit0}
vpsel1 psel1 0 {supply*psel_bit1}
vcode0 code0 0 {supply*code_bit0}
vcode1 code1 0 {supply*code_bit1}
vcode2 code2 0 {supply*code_bit2}
vcode3 code3 0 {supply*code_bit3}
vcode4 code4 0 {supply*code_bit4}
vcode5 code5 0 {supply*code_bit5}
vcode6 code6 0 {supply*code_bit6}
valign align 0 {supply}
vdll_hold dll_hold 0 0
vpumps_off pumps_off 0 {supply*pumps_off}
vpreset0 preset0 0 0
vpreset1 preset1 0 0

* force_wide high from force_start to force_stop, 100 ps edges
vforce_wide force_wide 0 pwl(0 0 {force_start} 0 {force_start+100p} {supply} {force_stop} {supply}
+ {force_stop+100p} 0)

* chip
xchip ref_in band0 band1 band2 psel0 psel1 code0 code1 code2 code3 code4 code5 code6
+ align dll_hold force_wide pumps_off preset0 preset1 clk_out ref_clk mon_clk wide vdd 0 koulock

* pin loads
cclk_out clk_out 0 100f
cmon mon_clk 0 5f
cref_clk ref_clk 0 5f
