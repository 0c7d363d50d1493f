* The coil model is the only ideal element in the design. It stands for a
* 14.6 nH spiral with Q 11 at 600 MHz (r = 4.93 ohm) until an extracted model
* replaces it. The sector bench sets r for Q 10 and 12 as well.
.subckt coil a b vss r=4.93
l1 a x 14.6n
r1 x b {r}
c1 a shunt_a 60f
r2 shunt_a vss 100
c2 b shunt_b 60f
r3 shunt_b vss 100
.ends coil

.subckt sector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap vss
+ params: coil_r=4.93

* buffer
xvclkf vdd_vclkf vclk vss vclkf
xsbuf clk strong en grid vclk vdd_sbuf vss sbuf

* grid hold
* The hold is enabled only with the buffer stopped and the coil switches open, because the coils
* are a DC path from the midrail. It reads the driven switch gates, so a switch still conducting
* while its gate falls carries no more than the hold current, well under 1 mA.
xhold_en en coil_gate vss vss vdd_sbuf vdd_sbuf hold_b sky130_fd_sc_hd__or2_1
xhold vss hold_b vss vss vdd_sbuf vdd_sbuf grid sky130_fd_sc_hd__ebufn_8

* grid capacitance
xcgrid grid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 m=5
xcgrid_trim grid vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
cwire_grid grid vss 400f

* local buffers
xlocal1 grid vss vss vdd_local vdd_local local1 sky130_fd_sc_hd__clkinv_4
xlocal2 grid vss vss vdd_local vdd_local local2 sky130_fd_sc_hd__clkinv_4
xlocal3 grid vss vss vdd_local vdd_local local3 sky130_fd_sc_hd__clkinv_4
xlocal4 grid vss vss vdd_local vdd_local local4 sky130_fd_sc_hd__clkinv_4
xload1 local1 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload2 local2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload3 local3 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xload4 local4 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* coil switch gate driver
xcoildrv coil_on coil_gate damp_on vdd_coilsw vss coildrv
cwire_gate coil_gate vss 100f

* coils to the midrail
xcoil1 grid coil1 vss coil r={coil_r}
xcoil2 grid coil2 vss coil r={coil_r}
xcoilsw1 coil1 mid coil_gate vdd_coilsw vss coilsw
xcoilsw2 coil2 mid coil_gate vdd_coilsw vss coilsw
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=54 m=54
cwire_mid mid vss 200f

* bypass damping
* With the switches open each coil and its switch capacitance form a stub near 1 GHz. The resistor
* is placed across the coil rather than to the midrail, so in bypass mode it carries only the
* stub's small current and not the grid's swing. The pass gate opens it in resonant mode.
* 75 ohm across coil 1, behind a 12 ohm pass gate
xrdamp1 coil1 damp1 vss sky130_fd_pr__res_high_po W=5.73 L=4.0 mult=4 m=4
xndamp1 damp1 damp_on grid vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpdamp1 damp1 coil_gate grid vdd_coilsw sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cwire_damp1 damp1 vss 10f
* 75 ohm across coil 2, behind a 12 ohm pass gate
xrdamp2 coil2 damp2 vss sky130_fd_pr__res_high_po W=5.73 L=4.0 mult=4 m=4
xndamp2 damp2 damp_on grid vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpdamp2 damp2 coil_gate grid vdd_coilsw sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
cwire_damp2 damp2 vss 10f

* fb tap, gated while the buffer is stopped
xtap grid en vss vss vdd_tap vdd_tap fbtap sky130_fd_sc_hd__and2_2
cwire_tap fbtap vss 20f

.ends sector
