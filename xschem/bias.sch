v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long, low mismatch} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN2 L=2 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4x mn1 sets gm} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RS W=0.35 L=8.0 model=res_high_po spiceprefix=X mult=1}
T {sets 10 ua} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=MP1 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {long, mirror accuracy} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=MP2 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {long, mirror accuracy} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP3 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 copy, 10 ua} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MP4 L=2 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4x copy, 40 ua charges the regulator's mirror gates fast} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 0 0 0 {name=MP5 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 copy, 10 ua} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPS1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up near 5 ua, holds the kick on until vn is up} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MNS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers mps1 once running} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNS3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {start-up kick, wide to reach the loop's current in 10 ns} 750 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {off: mirrors cut} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: core held at zero} 1530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, static} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 2050 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vn}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=vr}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=vn}
C {lab_pin.sym} 960 0 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1000 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1260 30 0 1 {name=l16 lab=vp}
C {lab_pin.sym} 1220 0 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1260 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=ibias_cp}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1780 30 0 1 {name=l24 lab=ibias_reg}
C {lab_pin.sym} 1740 0 0 0 {name=l25 lab=vp}
C {lab_pin.sym} 1780 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2040 30 0 1 {name=l28 lab=ibias_ls}
C {lab_pin.sym} 2000 0 0 0 {name=l29 lab=vp}
C {lab_pin.sym} 2040 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2040 0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=st}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 220 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 480 170 0 1 {name=l36 lab=st}
C {lab_pin.sym} 440 200 0 0 {name=l37 lab=vn}
C {lab_pin.sym} 480 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 170 0 1 {name=l40 lab=vp}
C {lab_pin.sym} 700 200 0 0 {name=l41 lab=st}
C {lab_pin.sym} 740 230 0 1 {name=l42 lab=vn}
C {lab_pin.sym} 740 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1000 170 0 1 {name=l44 lab=st}
C {lab_pin.sym} 960 200 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 1000 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1260 230 0 1 {name=l48 lab=vp}
C {lab_pin.sym} 1220 200 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1260 170 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1260 200 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 170 0 1 {name=l52 lab=vn}
C {lab_pin.sym} 1480 200 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1520 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1780 230 0 1 {name=l56 lab=enb}
C {lab_pin.sym} 1740 200 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1780 170 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1780 200 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2040 170 0 1 {name=l60 lab=enb}
C {lab_pin.sym} 2000 200 0 0 {name=l61 lab=en}
C {lab_pin.sym} 2040 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2040 200 0 1 {name=l63 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=en}
C {opin.sym} -100 40 0 0 {name=p2 lab=ibias_cp}
C {opin.sym} -100 80 0 0 {name=p3 lab=ibias_reg}
C {opin.sym} -100 120 0 0 {name=p4 lab=ibias_ls}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
