* dorac pll core for the settling run: pfd, pump, filter, dac, bias and regulator as transistors,
* oscillator and dividers as the behavioural osc_divider that the loop bench fits at each corner

.subckt pll_settling ref arm en_bias en_reg en_cp preset fast_lock dac_en
+ code0 code1 code2 code3 code4 code5 icp0 icp1 icp2 icp3 div_rstb
+ near ref_lost vctrl vreg fb vdiv
+ vdd_cp vdd_lpf vdd_dac vdd_bias vdd_reg vdd_div vss

* bias
xbias en_bias ibias_cp ibias_reg ibias_ls vdd_bias vss bias

* filtered rails, as in the core
xvcpf vdd_cp vcp vss vcpf
xvdivf vdd_div vdiv vss vdivf

* phase detector and pump
xpfd ref fb arm up upb dn dnb near ref_lost vdiv vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 en_cp ibias_cp vctrl vcp vss cp

* filter and its preset
xlpf vctrl preset fast_lock dacout vdd_lpf vss lpf
xdac code0 code1 code2 code3 code4 code5 dac_en dacout vdd_dac vss dac

* regulator
xreg vctrl vreg en_reg ibias_reg vdd_reg vss reg

* oscillator and dividers, fb driven on the divider rail as divm drives it
xosc vreg div_rstb fb vdiv vss osc_divider

* spare bias output
* The level shifter is AC-coupled and takes no bias, so the core leaves ibias_ls on its wire alone.
* Here a diode-connected nmos sinks it, as in the ring bench.
xd_ls ibias_ls ibias_ls vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire loads
cw_up up vss 15f
cw_upb upb vss 15f
cw_dn dn vss 15f
cw_dnb dnb vss 15f
cw_vctrl vctrl vss 40f
cw_dacout dacout vss 30f
cw_fb fb vss 20f
cw_near near vss 10f
cw_ibias_cp ibias_cp vss 30f
cw_ibias_reg ibias_reg vss 30f
cw_ibias_ls ibias_ls vss 30f
.ends pll_settling
