v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one small input for the logic} 230 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one small input for the logic} 490 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps the driver non-inverting} 750 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeps the driver non-inverting} 1010 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=b}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MN3 L=0.15 W=0.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak, with CM slews the gates over about 10 ns} 1270 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=c}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, with CM slews the gates over about 10 ns} 1530 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=c}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MN4 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.3 ohm, holds the gates within 0.1 V of ground against 19 mA from the coil ends} 1790 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=on}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=c}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MP4 L=0.15 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {9.5 ohm, holds the gates within 0.1 V of the rail against the switch channels} 2050 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=c}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=on}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 0 0 0 {name=MN5 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {damping nfet gates, overlap only while low} 2310 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 -30 0 1 {name=l33 lab=off}
C {lab_pin.sym} 2260 0 0 0 {name=l34 lab=on}
C {lab_pin.sym} 2300 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2300 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MP5 L=0.15 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds the damping nfet gates within 0.1 V of the rail against the grid} 2570 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l38 lab=on}
C {lab_pin.sym} 2560 30 0 1 {name=l39 lab=off}
C {lab_pin.sym} 2560 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CM model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.3 pF Miller capacitor, gate edge near 0.15 V/ns so the channel charge does not kick the coils} 2830 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -30 0 1 {name=l41 lab=c}
C {lab_pin.sym} 2800 30 0 1 {name=l42 lab=on}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -100 40 0 0 {name=p2 lab=on}
C {opin.sym} -100 80 0 0 {name=p3 lab=off}
C {iopin.sym} -200 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vss}
