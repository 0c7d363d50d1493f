v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=strong}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {opin.sym} -300 120 0 0 {name=p4 lab=grid}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vclk}
C {iopin.sym} -300 200 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 1 {name=p7 lab=vss}
T {static, minimum size} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vclk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vclk}
T {static, minimum size} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNE1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {static, minimum size} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPE2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=strong_b}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=strong}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vclk}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vclk}
T {same as its pair} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPE2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=strong_b}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vclk}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vclk}
T {2x for the stack} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNE2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=strong_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=strong}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=strong_b_stack}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {2x for the stack} 1330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNE2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=strong_b_stack}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {static, minimum size} 1590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPE3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=strong_en}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=strong_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 lab=vclk}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vclk}
T {static, minimum size} 1850 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNE3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=strong_en}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=strong_b}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {light load on the shifter} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPIN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=clk_b}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=vclk}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vclk}
T {min length, speed} 290 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MNIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=clk_b}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=in}
C {lab_pin.sym} 280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
T {gates the pmos chain, taper 4} 550 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MPSP1A L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l41 lab=small_p1}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=clk_b}
C {lab_pin.sym} 540 190 0 1 {name=l43 lab=vclk}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vclk}
T {same as its pair} 810 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MPSP1B L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l45 lab=small_p1}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 800 190 0 1 {name=l47 lab=vclk}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=vclk}
T {2x for the stack} 1070 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNSP1A L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=small_p1}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 1060 250 0 1 {name=l51 lab=small_p1_stack}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vss}
T {2x for the stack} 1330 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MNSP1B L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=small_p1_stack}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {taper 4} 1590 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MPSP2 L=0.15 W=20.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l57 lab=small_p2}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=small_p1}
C {lab_pin.sym} 1580 190 0 1 {name=l59 lab=vclk}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=vclk}
T {min length, speed} 1850 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=MNSP2 L=0.15 W=10.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=small_p2}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=small_p1}
C {lab_pin.sym} 1840 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {taper 4 into the final pmos} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPSP3 L=0.15 W=83.4 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=small_pg}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=small_p2}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=vclk}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vclk}
T {min length, speed} 290 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MNSP3 L=0.15 W=41.7 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=small_pg}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=small_p2}
C {lab_pin.sym} 280 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=vss}
T {gates the nmos chain, 4x for the stack} 550 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MPSN1A L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l73 lab=small_n1}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=clk_b}
C {lab_pin.sym} 540 410 0 1 {name=l75 lab=small_n1_stack}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=vclk}
T {4x for the stack} 810 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MPSN1B L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l77 lab=small_n1_stack}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=en_b}
C {lab_pin.sym} 800 410 0 1 {name=l79 lab=vclk}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=vclk}
T {min length, speed} 1070 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNSN1A L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l81 lab=small_n1}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=clk_b}
C {lab_pin.sym} 1060 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=vss}
T {same as its pair} 1330 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MNSN1B L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l85 lab=small_n1}
C {lab_pin.sym} 1280 440 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 1320 470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
T {taper 4} 1590 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=MPSN2 L=0.15 W=8.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l89 lab=small_n2}
C {lab_pin.sym} 1540 440 0 0 {name=l90 lab=small_n1}
C {lab_pin.sym} 1580 410 0 1 {name=l91 lab=vclk}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=vclk}
T {min length, speed} 1850 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=MNSN2 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=small_n2}
C {lab_pin.sym} 1800 440 0 0 {name=l94 lab=small_n1}
C {lab_pin.sym} 1840 470 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {taper 4 into the final nmos} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPSN3 L=0.15 W=33.4 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l97 lab=small_ng}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=small_n2}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vclk}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vclk}
T {min length, speed} 290 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MNSN3 L=0.15 W=16.7 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=small_ng}
C {lab_pin.sym} 240 660 0 0 {name=l102 lab=small_n2}
C {lab_pin.sym} 280 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=vss}
T {with RS, 39 ohm at 800 MHz, ss} 550 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MPS L=0.15 W=500 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l105 lab=small_out}
C {lab_pin.sym} 500 660 0 0 {name=l106 lab=small_pg}
C {lab_pin.sym} 540 630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 660 0 1 {name=l108 lab=vdd}
T {with RS, 39 ohm at 800 MHz, ss} 810 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MNS L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l109 lab=small_out}
C {lab_pin.sym} 760 660 0 0 {name=l110 lab=small_ng}
C {lab_pin.sym} 800 690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l112 lab=vss}
T {gates the pmos chain, taper 4} 1070 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MPTP1A L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l113 lab=strong_p1}
C {lab_pin.sym} 1020 660 0 0 {name=l114 lab=clk_b}
C {lab_pin.sym} 1060 630 0 1 {name=l115 lab=vclk}
C {lab_pin.sym} 1060 660 0 1 {name=l116 lab=vclk}
T {same as its pair} 1330 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=MPTP1B L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l117 lab=strong_p1}
C {lab_pin.sym} 1280 660 0 0 {name=l118 lab=strong_en}
C {lab_pin.sym} 1320 630 0 1 {name=l119 lab=vclk}
C {lab_pin.sym} 1320 660 0 1 {name=l120 lab=vclk}
T {2x for the stack} 1590 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MNTP1A L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l121 lab=strong_p1}
C {lab_pin.sym} 1540 660 0 0 {name=l122 lab=clk_b}
C {lab_pin.sym} 1580 690 0 1 {name=l123 lab=strong_p1_stack}
C {lab_pin.sym} 1580 660 0 1 {name=l124 lab=vss}
T {2x for the stack} 1850 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=MNTP1B L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l125 lab=strong_p1_stack}
C {lab_pin.sym} 1800 660 0 0 {name=l126 lab=strong_en}
C {lab_pin.sym} 1840 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 660 0 1 {name=l128 lab=vss}
T {taper 4} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPTP2 L=0.15 W=27.0 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l129 lab=strong_p2}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=strong_p1}
C {lab_pin.sym} 20 850 0 1 {name=l131 lab=vclk}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=vclk}
T {min length, speed} 290 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MNTP2 L=0.15 W=13.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l133 lab=strong_p2}
C {lab_pin.sym} 240 880 0 0 {name=l134 lab=strong_p1}
C {lab_pin.sym} 280 910 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l136 lab=vss}
T {taper 4 into the final pmos} 550 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MPTP3 L=0.15 W=108.4 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l137 lab=strong_pg}
C {lab_pin.sym} 500 880 0 0 {name=l138 lab=strong_p2}
C {lab_pin.sym} 540 850 0 1 {name=l139 lab=vclk}
C {lab_pin.sym} 540 880 0 1 {name=l140 lab=vclk}
T {min length, speed} 810 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=MNTP3 L=0.15 W=54.2 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l141 lab=strong_pg}
C {lab_pin.sym} 760 880 0 0 {name=l142 lab=strong_p2}
C {lab_pin.sym} 800 910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l144 lab=vss}
T {gates the nmos chain, 4x for the stack} 1070 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=MPTN1A L=0.15 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l145 lab=strong_n1}
C {lab_pin.sym} 1020 880 0 0 {name=l146 lab=clk_b}
C {lab_pin.sym} 1060 850 0 1 {name=l147 lab=strong_n1_stack}
C {lab_pin.sym} 1060 880 0 1 {name=l148 lab=vclk}
T {4x for the stack} 1330 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=MPTN1B L=0.15 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l149 lab=strong_n1_stack}
C {lab_pin.sym} 1280 880 0 0 {name=l150 lab=strong_b}
C {lab_pin.sym} 1320 850 0 1 {name=l151 lab=vclk}
C {lab_pin.sym} 1320 880 0 1 {name=l152 lab=vclk}
T {min length, speed} 1590 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MNTN1A L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l153 lab=strong_n1}
C {lab_pin.sym} 1540 880 0 0 {name=l154 lab=clk_b}
C {lab_pin.sym} 1580 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 880 0 1 {name=l156 lab=vss}
T {same as its pair} 1850 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 880 0 0 {name=MNTN1B L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l157 lab=strong_n1}
C {lab_pin.sym} 1800 880 0 0 {name=l158 lab=strong_b}
C {lab_pin.sym} 1840 910 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1840 880 0 1 {name=l160 lab=vss}
T {taper 4} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPTN2 L=0.15 W=10.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l161 lab=strong_n2}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=strong_n1}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=vclk}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=vclk}
T {min length, speed} 290 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MNTN2 L=0.15 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l165 lab=strong_n2}
C {lab_pin.sym} 240 1100 0 0 {name=l166 lab=strong_n1}
C {lab_pin.sym} 280 1130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 280 1100 0 1 {name=l168 lab=vss}
T {taper 4 into the final nmos} 550 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MPTN3 L=0.15 W=43.4 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l169 lab=strong_ng}
C {lab_pin.sym} 500 1100 0 0 {name=l170 lab=strong_n2}
C {lab_pin.sym} 540 1070 0 1 {name=l171 lab=vclk}
C {lab_pin.sym} 540 1100 0 1 {name=l172 lab=vclk}
T {min length, speed} 810 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MNTN3 L=0.15 W=21.7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l173 lab=strong_ng}
C {lab_pin.sym} 760 1100 0 0 {name=l174 lab=strong_n2}
C {lab_pin.sym} 800 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l176 lab=vss}
T {with small leg, 10 pF at 700 MHz, ss} 1070 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MPT L=0.15 W=650 nf=130 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l177 lab=grid}
C {lab_pin.sym} 1020 1100 0 0 {name=l178 lab=strong_pg}
C {lab_pin.sym} 1060 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l180 lab=vdd}
T {with small leg, 10 pF at 700 MHz, ss} 1330 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MNT L=0.15 W=260 nf=52 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l181 lab=grid}
C {lab_pin.sym} 1280 1100 0 0 {name=l182 lab=strong_ng}
C {lab_pin.sym} 1320 1130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1320 1100 0 1 {name=l184 lab=vss}
T {12.5 ohm, most of the small leg resistance} 1590 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1100 0 0 {name=RS W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 1560 1070 0 1 {name=l185 lab=small_out}
C {lab_pin.sym} 1560 1130 0 1 {name=l186 lab=grid}
C {lab_pin.sym} 1540 1100 0 0 {name=l187 lab=vss}
