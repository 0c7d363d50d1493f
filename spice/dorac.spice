* dorac top: pll core and the resonant clock sector it drives

.subckt dorac ref arm en_bias en_reg en_ring en_ls en_cp preset fast_lock dac_en
+ code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 band0 band1 band2
+ m0 m1 m2 odd div_rstb strong en_sbuf coil_on
+ near ref_lost vctrl vreg fb grid
+ vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_vclkf vdd_div
+ vdd_sbuf vdd_sbuf_vclkf vdd_coilsw vdd_local vss

xcore ref fbtap clk arm en_bias en_reg en_ring en_ls en_cp preset fast_lock dac_en
+ code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 band0 band1 band2
+ m0 m1 m2 odd div_rstb near ref_lost vctrl vreg fb vdiv
+ vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_vclkf vdd_div vss pll_core

* the fb tap runs on the core's divider rail
xsector clk strong en_sbuf coil_on grid fbtap vdd_sbuf vdd_sbuf_vclkf vdd_coilsw vdd_local vdiv vss sector

* core to sector routing, estimated
cw_clk clk vss 40f
cw_fbtap fbtap vss 40f
cw_vdiv vdiv vss 40f
.ends dorac
