* dorac pll core: pfd, pump, filter, dac, bias, regulator, ring, level shifter and dividers

.subckt pll_core ref fbtap clk arm en_bias en_reg en_ring en_ls en_cp preset fast_lock dac_en
+ code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 band0 band1 band2
+ m0 m1 m2 odd div_rstb near ref_lost vctrl vreg fb vdiv
+ vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_vclkf vdd_div vss

* bias
xbias en_bias ibias_cp ibias_reg ibias_ls vdd_bias vss bias

* filtered rails
* The pump's V/R reference divides its own rail, so the pump current follows vcp and not the raw
* supply. vdiv also feeds the fb tap in the sector.
xvcpf vdd_cp vcp vss vcpf
xvdivf vdd_div vdiv vss vdivf

* phase detector and pump
xpfd ref fb arm up upb dn dnb near ref_lost vdiv vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 en_cp ibias_cp vctrl vcp vss cp

* filter and its preset
xlpf vctrl preset fast_lock dacout vdd_lpf vss lpf
xdac code0 code1 code2 code3 code4 code5 dac_en dacout vdd_dac vss dac

* regulated ring
xreg vctrl vreg en_reg ibias_reg vdd_reg vss reg
xring vreg band0 band1 band2 en_ring ring_out vss ring

* level shifter on its own filtered rail
xvclkf vdd_vclkf vclk vss vclkf
xls ring_out en_ls clk vreg vclk vss ls

* feedback dividers
xdiv23 fbtap swallow div_rstb div2 vdiv vss div23
xdivm div2 m0 m1 m2 odd div_rstb fb swallow vdiv vss divm

* estimated wire loads
cw_up up vss 15f
cw_upb upb vss 15f
cw_dn dn vss 15f
cw_dnb dnb vss 15f
cw_vctrl vctrl vss 40f
cw_dacout dacout vss 30f
cw_ring_out ring_out vss 15f
cw_div2 div2 vss 10f
cw_swallow swallow vss 10f
cw_fb fb vss 20f
cw_near near vss 10f
cw_ibias_cp ibias_cp vss 30f
cw_ibias_reg ibias_reg vss 30f
cw_ibias_ls ibias_ls vss 30f
.ends pll_core
