* behavioural stand-ins with the ports of the transistor cells, for development decks only

.subckt pfd ref fb arm up upb dn dnb near ref_lost vdd vss
.model pfd_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model pfd_reset d_and(rise_delay=250p fall_delay=50p)
.model pfd_out dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model pfd_high d_pullup
.model pfd_low d_pulldown
abridge [ref fb] [dref dfb] pfd_in
ahigh dhigh pfd_high
alow dlow pfd_low
aup dhigh dref dlow dreset dup dupb pfd_ff
adn dhigh dfb dlow dreset ddn ddnb pfd_ff
aand [dup ddn] dreset pfd_reset
aout [dup dupb ddn ddnb dhigh dlow] [up upb dn dnb near ref_lost] pfd_out
.ends pfd

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl vdd vss
.param iunit=7.5u
bcode code vss v = (v(icp0)>0.9) + 2*(v(icp1)>0.9) + 4*(v(icp2)>0.9) + 8*(v(icp3)>0.9)
bpump vss vctrl i = (v(en)>0.9) * (15u + iunit*v(code)) * (v(up) - v(dn)) / 1.8
.ends cp

.subckt lpf vctrl preset fast dacout vdd vss
r1 vctrl zero 4k
r2 vctrl nfast 5.36k
s3 nfast zero fast vss preset_switch
c1 zero vss 115p
c2 vctrl vss 2p
s1 vctrl dacout preset vss preset_switch
s2 zero dacout preset vss preset_switch
.model preset_switch sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
.ends lpf

.subckt dac code0 code1 code2 code3 code4 code5 en dacout vdd vss
bcode code vss v = (v(code0)>0.9) + 2*(v(code1)>0.9) + 4*(v(code2)>0.9) + 8*(v(code3)>0.9) + 16*(v(code4)>0.9) + 32*(v(code5)>0.9)
blevel level vss v = v(vdd) * (0.42 + 0.34 * v(code) / 63)
rout level dacout 500
.ends dac

.subckt bias en ibias_cp ibias_reg ibias_ls vdd vss
r1 ibias_cp vss 1meg
r2 ibias_reg vss 1meg
r3 ibias_ls vss 1meg
.ends bias

.subckt reg vin vreg en ibias vdd vss
efollow target vss vin vss 0.93
rlag target vreg 20
clag vreg vss 265p
.ends reg

* ring: controlled digital oscillator, 800 MHz at vreg 0.98 V and 1.2 GHz per volt in band 6, 100 MHz per band step
.subckt ring vreg band0 band1 band2 en out vss
.model ring_osc d_osc(cntl_array=[0.4 1.6] freq_array=[104e6 1544e6] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model ring_out dac_bridge(out_low=0 out_high=1.0 t_rise=30p t_fall=30p)
bshift control vss v = v(vreg) + (6 - (v(band0)>0.9) - 2*(v(band1)>0.9) - 4*(v(band2)>0.9)) * 1e8 / 1.2e9 - 0.0
aosc control dout ring_osc
aout [dout] [out] ring_out
.ends ring

.subckt ls in en out vreg vclk vss
bout out vss v = 1.8 * (0.5 + 0.5 * tanh(40 * (v(in) - v(vreg) / 2))) * (v(en) > 0.9)
.ends ls

.subckt vclkf vdd vclk vss
r1 vdd vclk 10
.ends vclkf

.subckt sector clk strong en coil_on grid fbtap vdd_sbuf vdd_vclkf vdd_coilsw vdd_local vdd_tap vss
bgrid grid vss v = v(clk)
rtap grid fbtap 10
.ends sector

.subckt div23 clk swallow rstb out vdd vss
.model div_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model div_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
ain [clk] [dclk] div_in
adiv dclk dout div_two
aout [dout] [out] div_out
.ends div23

.subckt divm clk m0 m1 m2 odd rstb fb swallow vdd vss
.model divm_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model divm_out dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model divm_eight d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=50p fall_delay=50p)
ain [clk] [dclk] divm_in
adiv dclk dfb divm_eight
aout [dfb] [fbraw] divm_out
bfb fb vss v = v(fbraw) * (v(rstb) > 0.9)
rswallow swallow vss 1meg
.ends divm
