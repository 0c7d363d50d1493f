v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
T {ac coupling, swing kept above 90 %} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 460 0 0 0 {name=RF W=0.35 L=20 model=res_xhigh_po spiceprefix=X mult=1}
T {self bias at the trip point} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {small, biased at trip} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MN1 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, biased at trip} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {restores full swing} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {restores full swing} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand gate for en} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nand gate for en} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked, 2x width} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked, 2x width} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP5 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives inv_4 and wire} 750 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives inv_4 and wire} 1010 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=a}
C {lab_pin.sym} 460 -30 0 1 {name=l3 lab=a}
C {lab_pin.sym} 460 30 0 1 {name=l4 lab=b}
C {lab_pin.sym} 440 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 740 30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 740 -30 0 1 {name=l8 lab=vclk}
C {lab_pin.sym} 740 0 0 1 {name=l9 lab=vclk}
C {lab_pin.sym} 1000 -30 0 1 {name=l10 lab=b}
C {lab_pin.sym} 960 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 1000 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1260 30 0 1 {name=l14 lab=c}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=b}
C {lab_pin.sym} 1260 -30 0 1 {name=l16 lab=vclk}
C {lab_pin.sym} 1260 0 0 1 {name=l17 lab=vclk}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=c}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1780 30 0 1 {name=l22 lab=d}
C {lab_pin.sym} 1740 0 0 0 {name=l23 lab=c}
C {lab_pin.sym} 1780 -30 0 1 {name=l24 lab=vclk}
C {lab_pin.sym} 1780 0 0 1 {name=l25 lab=vclk}
C {lab_pin.sym} 2040 30 0 1 {name=l26 lab=d}
C {lab_pin.sym} 2000 0 0 0 {name=l27 lab=en}
C {lab_pin.sym} 2040 -30 0 1 {name=l28 lab=vclk}
C {lab_pin.sym} 2040 0 0 1 {name=l29 lab=vclk}
C {lab_pin.sym} 220 170 0 1 {name=l30 lab=d}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=c}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=e}
C {lab_pin.sym} 220 200 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 480 170 0 1 {name=l34 lab=e}
C {lab_pin.sym} 440 200 0 0 {name=l35 lab=en}
C {lab_pin.sym} 480 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 740 230 0 1 {name=l38 lab=out}
C {lab_pin.sym} 700 200 0 0 {name=l39 lab=d}
C {lab_pin.sym} 740 170 0 1 {name=l40 lab=vclk}
C {lab_pin.sym} 740 200 0 1 {name=l41 lab=vclk}
C {lab_pin.sym} 1000 170 0 1 {name=l42 lab=out}
C {lab_pin.sym} 960 200 0 0 {name=l43 lab=d}
C {lab_pin.sym} 1000 230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l45 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {opin.sym} -100 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 1 {name=p4 lab=vreg}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vclk}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
