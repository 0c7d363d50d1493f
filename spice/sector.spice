* The coil model is the only ideal element in the design. It stands for a
* 14.6 nH spiral with Q 11 at 600 MHz until an extracted model replaces it.
.subckt coil a b vss
l1 a x 14.6n
r1 x b 4.9
c1 a shunt_a 60f
r2 shunt_a vss 100
c2 b shunt_b 60f
r3 shunt_b vss 100
.ends coil

.subckt sector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap vss

* buffer
xvclkf vdd_vclkf vclk vss vclkf
xsbuf clk strong en grid vclk vdd_sbuf vss sbuf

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

* coils to the midrail
xcoil1 grid coil1 vss coil
xcoil2 grid coil2 vss coil
xcoilsw1 coil1 mid coil_on vdd_coilsw vss coilsw
xcoilsw2 coil2 mid coil_on vdd_coilsw vss coilsw
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=54 m=54
cwire_mid mid vss 200f

* fb tap
xtap grid vss vss vdd_tap vdd_tap fbtap sky130_fd_sc_hd__clkbuf_2
cwire_tap fbtap vss 20f

.ends sector
