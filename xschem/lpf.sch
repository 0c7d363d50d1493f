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
T {with the switch r/sqrt(3) for the fast lock} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=1.41 L=14.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=lR2a lab=vctrl}
C {lab_pin.sym} 400 330 0 1 {name=lR2b lab=nfast}
C {lab_pin.sym} 380 300 0 0 {name=lR2c lab=vss}
T {delay, spaces switch and trim} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=lM9d lab=fasti}
C {lab_pin.sym} 820 330 0 1 {name=lM9s lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=lM9g lab=fast}
C {lab_pin.sym} 820 300 0 1 {name=lM9b lab=vdd}
T {delay, spaces switch and trim} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=lM10d lab=fasti}
C {lab_pin.sym} 1220 330 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=lM10g lab=fast}
C {lab_pin.sym} 1220 300 0 1 {name=lM10b lab=vss}
T {delay, spaces switch and trim} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=lM11d lab=fastd}
C {lab_pin.sym} 1620 330 0 1 {name=lM11s lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=lM11g lab=fasti}
C {lab_pin.sym} 1620 300 0 1 {name=lM11b lab=vdd}
T {delay, spaces switch and trim} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=lM12d lab=fastd}
C {lab_pin.sym} 2020 330 0 1 {name=lM12s lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=lM12g lab=fasti}
C {lab_pin.sym} 2020 300 0 1 {name=lM12b lab=vss}
T {small, channel charge lands on c1} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=lM13d lab=nfast}
C {lab_pin.sym} 2420 330 0 1 {name=lM13s lab=nc1}
C {lab_pin.sym} 2380 300 0 0 {name=lM13g lab=fastg}
C {lab_pin.sym} 2420 300 0 1 {name=lM13b lab=vss}
T {well on c1, no junction on vctrl} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=M14 L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=lM14d lab=nfast}
C {lab_pin.sym} 2820 330 0 1 {name=lM14s lab=nc1}
C {lab_pin.sym} 2780 300 0 0 {name=lM14g lab=fastb}
C {lab_pin.sym} 2820 300 0 1 {name=lM14b lab=nc1}
T {trim on nfast, acts while the switch is open} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 300 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=lM15d lab=nfast}
C {lab_pin.sym} 3220 330 0 1 {name=lM15s lab=nfast}
C {lab_pin.sym} 3180 300 0 0 {name=lM15g lab=trimb}
C {lab_pin.sym} 3220 300 0 1 {name=lM15b lab=vss}
T {takes back the switch's charge on c1} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 300 0 0 {name=M16 L=0.35 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=lM16d lab=nc1}
C {lab_pin.sym} 3620 330 0 1 {name=lM16s lab=nc1}
C {lab_pin.sym} 3580 300 0 0 {name=lM16g lab=fastg}
C {lab_pin.sym} 3620 300 0 1 {name=lM16b lab=nc1}
T {trim on nfast, acts while the switch is open} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M17 L=0.35 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lM17d lab=nfast}
C {lab_pin.sym} 20 630 0 1 {name=lM17s lab=nfast}
C {lab_pin.sym} -20 600 0 0 {name=lM17g lab=trim}
C {lab_pin.sym} 20 600 0 1 {name=lM17b lab=nc1}
T {switch gates after fast and fastd} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M18 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=lM18t lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=lM18b lab=fastb}
C {lab_pin.sym} 380 600 0 0 {name=lM18g lab=fast}
C {lab_pin.sym} 420 600 0 1 {name=lM18w lab=vdd}
T {switch gates after fast and fastd} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M19 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=lM19t lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=lM19b lab=fastb}
C {lab_pin.sym} 780 600 0 0 {name=lM19g lab=fastd}
C {lab_pin.sym} 820 600 0 1 {name=lM19w lab=vdd}
T {switch gates after fast and fastd} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M20 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=lM20t lab=fastb}
C {lab_pin.sym} 1220 630 0 1 {name=lM20b lab=nandmid}
C {lab_pin.sym} 1180 600 0 0 {name=lM20g lab=fast}
C {lab_pin.sym} 1220 600 0 1 {name=lM20w lab=vss}
T {switch gates after fast and fastd} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M21 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=lM21t lab=nandmid}
C {lab_pin.sym} 1620 630 0 1 {name=lM21b lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=lM21g lab=fastd}
C {lab_pin.sym} 1620 600 0 1 {name=lM21w lab=vss}
T {drives the nfet switch} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M22 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=lM22t lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=lM22b lab=fastg}
C {lab_pin.sym} 1980 600 0 0 {name=lM22g lab=fastb}
C {lab_pin.sym} 2020 600 0 1 {name=lM22w lab=vdd}
T {drives the nfet switch} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M23 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=lM23t lab=fastg}
C {lab_pin.sym} 2420 630 0 1 {name=lM23b lab=vss}
C {lab_pin.sym} 2380 600 0 0 {name=lM23g lab=fastb}
C {lab_pin.sym} 2420 600 0 1 {name=lM23w lab=vss}
T {trims after fast or fastd} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=M24 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=lM24t lab=vdd}
C {lab_pin.sym} 2820 630 0 1 {name=lM24b lab=normid}
C {lab_pin.sym} 2780 600 0 0 {name=lM24g lab=fast}
C {lab_pin.sym} 2820 600 0 1 {name=lM24w lab=vdd}
T {trims after fast or fastd} 3240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=M25 L=0.3 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=lM25t lab=normid}
C {lab_pin.sym} 3220 630 0 1 {name=lM25b lab=trimb}
C {lab_pin.sym} 3180 600 0 0 {name=lM25g lab=fastd}
C {lab_pin.sym} 3220 600 0 1 {name=lM25w lab=vdd}
T {trims after fast or fastd} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M26 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=lM26t lab=trimb}
C {lab_pin.sym} 3620 630 0 1 {name=lM26b lab=vss}
C {lab_pin.sym} 3580 600 0 0 {name=lM26g lab=fast}
C {lab_pin.sym} 3620 600 0 1 {name=lM26w lab=vss}
T {trims after fast or fastd} 4040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M27 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 570 0 1 {name=lM27t lab=trimb}
C {lab_pin.sym} 4020 630 0 1 {name=lM27b lab=vss}
C {lab_pin.sym} 3980 600 0 0 {name=lM27g lab=fastd}
C {lab_pin.sym} 4020 600 0 1 {name=lM27w lab=vss}
T {drives the pfet trim} 4440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 600 0 0 {name=M28 L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 570 0 1 {name=lM28t lab=vdd}
C {lab_pin.sym} 4420 630 0 1 {name=lM28b lab=trim}
C {lab_pin.sym} 4380 600 0 0 {name=lM28g lab=trimb}
C {lab_pin.sym} 4420 600 0 1 {name=lM28w lab=vdd}
T {drives the pfet trim} 4840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=M29 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 570 0 1 {name=lM29t lab=trim}
C {lab_pin.sym} 4820 630 0 1 {name=lM29b lab=vss}
C {lab_pin.sym} 4780 600 0 0 {name=lM29g lab=trimb}
C {lab_pin.sym} 4820 600 0 1 {name=lM29w lab=vss}
