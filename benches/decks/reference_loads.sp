* Loads of the reference side in the top: both PFDs and divider8's reference input
* Each PFD's feedback and divider8's clock are held low, so these cells load their nets and do not switch.
vlow low 0 0
xload_wide combined low load_up_wide load_dn_wide vdd 0 pfd
xload_narrow ref_retimed low load_up_narrow load_dn_narrow vdd 0 pfd
xload_divider low ref_clk vdd low load_divided vdd 0 divider8
