v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=preset}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=dacout}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
T {4k, zero at a sixth of crossover} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=16.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=nc1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {c1 115p} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=63 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=nc1}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=vss}
T {c2 2p, pole at 10x crossover} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l6 lab=vctrl}
C {lab_pin.sym} 800 30 0 1 {name=l7 lab=vss}
T {drives 1p of switch gates} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l8 lab=presetb}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=preset}
C {lab_pin.sym} 1220 0 0 1 {name=l11 lab=vdd}
T {drives 1p of switch gates} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l12 lab=presetb}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 1620 0 0 1 {name=l15 lab=vss}
T {small, c2 also settles through r} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l16 lab=vctrl}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=dacout}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 2020 0 0 1 {name=l19 lab=vss}
T {small, low injection} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l20 lab=vctrl}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=dacout}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=presetb}
C {lab_pin.sym} 2420 0 0 1 {name=l23 lab=vdd}
T {30 ohm, dac settling} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M5 L=0.15 W=150 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l24 lab=nc1}
C {lab_pin.sym} 2820 30 0 1 {name=l25 lab=dacout}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 2820 0 0 1 {name=l27 lab=vss}
T {30 ohm, dac settling} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=M6 L=0.35 W=300 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l28 lab=nc1}
C {lab_pin.sym} 3220 -30 0 1 {name=l29 lab=dacout}
C {lab_pin.sym} 3180 0 0 0 {name=l30 lab=presetb}
C {lab_pin.sym} 3220 0 0 1 {name=l31 lab=vdd}
T {half-size dummy} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=M7 L=0.15 W=75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l32 lab=nc1}
C {lab_pin.sym} 3620 30 0 1 {name=l33 lab=nc1}
C {lab_pin.sym} 3580 0 0 0 {name=l34 lab=presetb}
C {lab_pin.sym} 3620 0 0 1 {name=l35 lab=vss}
T {half-size dummy} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M8 L=0.35 W=150 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l36 lab=nc1}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=nc1}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=preset}
C {lab_pin.sym} 20 300 0 1 {name=l39 lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=fast}
T {5.3k, with the switch r/sqrt(3) for the fast lock, off c1 so its open branch stays out of the fit} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=1.41 L=21.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=lR2a lab=nc1}
C {lab_pin.sym} 400 330 0 1 {name=lR2b lab=nfast}
C {lab_pin.sym} 380 300 0 0 {name=lR2c lab=vss}
T {drives the switch gates} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lM9d lab=fastb}
C {lab_pin.sym} 820 330 0 1 {name=lM9s lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=lM9g lab=fast}
C {lab_pin.sym} 820 300 0 1 {name=lM9b lab=vdd}
T {drives the switch gates} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lM10d lab=fastb}
C {lab_pin.sym} 1220 330 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=lM10g lab=fast}
C {lab_pin.sym} 1220 300 0 1 {name=lM10b lab=vss}
T {drives the switch gates} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=lM11d lab=fastg}
C {lab_pin.sym} 1620 330 0 1 {name=lM11s lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=lM11g lab=fastb}
C {lab_pin.sym} 1620 300 0 1 {name=lM11b lab=vdd}
T {drives the switch gates} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=lM12d lab=fastg}
C {lab_pin.sym} 2020 330 0 1 {name=lM12s lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=lM12g lab=fastb}
C {lab_pin.sym} 2020 300 0 1 {name=lM12b lab=vss}
T {lvt, r well below r2 at low vctrl} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=M13 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=lM13d lab=nfast}
C {lab_pin.sym} 2420 330 0 1 {name=lM13s lab=vctrl}
C {lab_pin.sym} 2380 300 0 0 {name=lM13g lab=fastg}
C {lab_pin.sym} 2420 300 0 1 {name=lM13b lab=vss}
T {lvt, r well below r2 at high vctrl} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=M14 L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=lM14d lab=nfast}
C {lab_pin.sym} 2820 330 0 1 {name=lM14s lab=vctrl}
C {lab_pin.sym} 2780 300 0 0 {name=lM14g lab=fastb}
C {lab_pin.sym} 2820 300 0 1 {name=lM14b lab=vdd}
T {full-size dummy, takes back m13's charge} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 300 0 0 {name=M15 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=lM15d lab=nfast}
C {lab_pin.sym} 3220 330 0 1 {name=lM15s lab=nfast}
C {lab_pin.sym} 3180 300 0 0 {name=lM15g lab=fastb}
C {lab_pin.sym} 3220 300 0 1 {name=lM15b lab=vss}
T {full-size dummy, takes back m14's charge} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 300 0 0 {name=M16 L=0.35 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=lM16d lab=nfast}
C {lab_pin.sym} 3620 330 0 1 {name=lM16s lab=nfast}
C {lab_pin.sym} 3580 300 0 0 {name=lM16g lab=fastg}
C {lab_pin.sym} 3620 300 0 1 {name=lM16b lab=vdd}
