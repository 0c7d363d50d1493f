v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=code0}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=code1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=code2}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=code3}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=code4}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=code5}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=dacout}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {static, min size} 40 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=enb}
T {hvt, leaks little when off} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M1 L=0.15 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=vtop}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vdd}
T {shared leg return, dnl vs leakage} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=0.15 W=20 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=vbot}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=vss}
T {sets the 0.42 offset} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=5.73 L=6.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=vtop}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=dacout}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
T {sets the 0.34 span} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2 W=5.73 L=13.747 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l14 lab=dacout}
C {lab_pin.sym} 1600 30 0 1 {name=l15 lab=vbot}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {off state holds leg low} 40 210 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 280 0 0 {name=l17 lab=code0}
C {lab_pin.sym} -60 320 0 0 {name=l18 lab=en}
C {lab_pin.sym} 60 300 0 1 {name=l19 lab=g0}
T {hvt, ron part of 2r} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 300 0 0 {name=M3 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l20 lab=d0}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=g0}
C {lab_pin.sym} 420 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l23 lab=vdd}
T {ron part of 2r} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l24 lab=d0}
C {lab_pin.sym} 780 300 0 0 {name=l25 lab=g0}
C {lab_pin.sym} 820 330 0 1 {name=l26 lab=vbot}
C {lab_pin.sym} 820 300 0 1 {name=l27 lab=vss}
T {2r less driver ron} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R3 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 1 {name=l28 lab=d0}
C {lab_pin.sym} 1200 330 0 1 {name=l29 lab=h0}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=vss}
T {2r, unit} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R4 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 1 {name=l31 lab=h0}
C {lab_pin.sym} 1600 330 0 1 {name=l32 lab=n0}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=vss}
T {r, 560 ohm unit} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R5 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 1 {name=l34 lab=n0}
C {lab_pin.sym} 2000 330 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 1980 300 0 0 {name=l36 lab=vss}
T {off state holds leg low} 40 510 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=l37 lab=code1}
C {lab_pin.sym} -60 620 0 0 {name=l38 lab=en}
C {lab_pin.sym} 60 600 0 1 {name=l39 lab=g1}
T {hvt, ron part of 2r} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 600 0 0 {name=M5 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l40 lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l41 lab=g1}
C {lab_pin.sym} 420 570 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l43 lab=vdd}
T {ron part of 2r} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M6 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l44 lab=d1}
C {lab_pin.sym} 780 600 0 0 {name=l45 lab=g1}
C {lab_pin.sym} 820 630 0 1 {name=l46 lab=vbot}
C {lab_pin.sym} 820 600 0 1 {name=l47 lab=vss}
T {2r less driver ron} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R6 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l48 lab=d1}
C {lab_pin.sym} 1200 630 0 1 {name=l49 lab=h1}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=vss}
T {2r, unit} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R7 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 1 {name=l51 lab=h1}
C {lab_pin.sym} 1600 630 0 1 {name=l52 lab=n1}
C {lab_pin.sym} 1580 600 0 0 {name=l53 lab=vss}
T {r, 560 ohm unit} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R8 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 2000 630 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 1980 600 0 0 {name=l56 lab=vss}
T {off state holds leg low} 40 810 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 900 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 880 0 0 {name=l57 lab=code2}
C {lab_pin.sym} -60 920 0 0 {name=l58 lab=en}
C {lab_pin.sym} 60 900 0 1 {name=l59 lab=g2}
T {hvt, ron part of 2r} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 900 0 0 {name=M7 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l60 lab=d2}
C {lab_pin.sym} 380 900 0 0 {name=l61 lab=g2}
C {lab_pin.sym} 420 870 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l63 lab=vdd}
T {ron part of 2r} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M8 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l64 lab=d2}
C {lab_pin.sym} 780 900 0 0 {name=l65 lab=g2}
C {lab_pin.sym} 820 930 0 1 {name=l66 lab=vbot}
C {lab_pin.sym} 820 900 0 1 {name=l67 lab=vss}
T {2r less driver ron} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R9 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 1 {name=l68 lab=d2}
C {lab_pin.sym} 1200 930 0 1 {name=l69 lab=h2}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=vss}
T {2r, unit} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R10 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 1 {name=l71 lab=h2}
C {lab_pin.sym} 1600 930 0 1 {name=l72 lab=n2}
C {lab_pin.sym} 1580 900 0 0 {name=l73 lab=vss}
T {r, 560 ohm unit} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R11 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l74 lab=n2}
C {lab_pin.sym} 2000 930 0 1 {name=l75 lab=n3}
C {lab_pin.sym} 1980 900 0 0 {name=l76 lab=vss}
T {off state holds leg low} 40 1110 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1180 0 0 {name=l77 lab=code3}
C {lab_pin.sym} -60 1220 0 0 {name=l78 lab=en}
C {lab_pin.sym} 60 1200 0 1 {name=l79 lab=g3}
T {hvt, ron part of 2r} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1200 0 0 {name=M9 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l80 lab=d3}
C {lab_pin.sym} 380 1200 0 0 {name=l81 lab=g3}
C {lab_pin.sym} 420 1170 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l83 lab=vdd}
T {ron part of 2r} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M10 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l84 lab=d3}
C {lab_pin.sym} 780 1200 0 0 {name=l85 lab=g3}
C {lab_pin.sym} 820 1230 0 1 {name=l86 lab=vbot}
C {lab_pin.sym} 820 1200 0 1 {name=l87 lab=vss}
T {2r less driver ron} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R12 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l88 lab=d3}
C {lab_pin.sym} 1200 1230 0 1 {name=l89 lab=h3}
C {lab_pin.sym} 1180 1200 0 0 {name=l90 lab=vss}
T {2r, unit} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R13 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l91 lab=h3}
C {lab_pin.sym} 1600 1230 0 1 {name=l92 lab=n3}
C {lab_pin.sym} 1580 1200 0 0 {name=l93 lab=vss}
T {r, 560 ohm unit} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R14 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l94 lab=n3}
C {lab_pin.sym} 2000 1230 0 1 {name=l95 lab=n4}
C {lab_pin.sym} 1980 1200 0 0 {name=l96 lab=vss}
T {off state holds leg low} 40 1410 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1500 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1480 0 0 {name=l97 lab=code4}
C {lab_pin.sym} -60 1520 0 0 {name=l98 lab=en}
C {lab_pin.sym} 60 1500 0 1 {name=l99 lab=g4}
T {hvt, ron part of 2r} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1500 0 0 {name=M11 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l100 lab=d4}
C {lab_pin.sym} 380 1500 0 0 {name=l101 lab=g4}
C {lab_pin.sym} 420 1470 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l103 lab=vdd}
T {ron part of 2r} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M12 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l104 lab=d4}
C {lab_pin.sym} 780 1500 0 0 {name=l105 lab=g4}
C {lab_pin.sym} 820 1530 0 1 {name=l106 lab=vbot}
C {lab_pin.sym} 820 1500 0 1 {name=l107 lab=vss}
T {2r less driver ron} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R15 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 1 {name=l108 lab=d4}
C {lab_pin.sym} 1200 1530 0 1 {name=l109 lab=h4}
C {lab_pin.sym} 1180 1500 0 0 {name=l110 lab=vss}
T {2r, unit} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R16 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l111 lab=h4}
C {lab_pin.sym} 1600 1530 0 1 {name=l112 lab=n4}
C {lab_pin.sym} 1580 1500 0 0 {name=l113 lab=vss}
T {r, 560 ohm unit} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=R17 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 1 {name=l114 lab=n4}
C {lab_pin.sym} 2000 1530 0 1 {name=l115 lab=dacout}
C {lab_pin.sym} 1980 1500 0 0 {name=l116 lab=vss}
T {off state holds leg low} 40 1710 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 1800 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1780 0 0 {name=l117 lab=code5}
C {lab_pin.sym} -60 1820 0 0 {name=l118 lab=en}
C {lab_pin.sym} 60 1800 0 1 {name=l119 lab=g5}
T {hvt, ron part of 2r} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1800 0 0 {name=M13 L=0.15 W=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l120 lab=d5}
C {lab_pin.sym} 380 1800 0 0 {name=l121 lab=g5}
C {lab_pin.sym} 420 1770 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l123 lab=vdd}
T {ron part of 2r} 840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M14 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l124 lab=d5}
C {lab_pin.sym} 780 1800 0 0 {name=l125 lab=g5}
C {lab_pin.sym} 820 1830 0 1 {name=l126 lab=vbot}
C {lab_pin.sym} 820 1800 0 1 {name=l127 lab=vss}
T {2r less driver ron} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R18 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 1 {name=l128 lab=d5}
C {lab_pin.sym} 1200 1830 0 1 {name=l129 lab=h5}
C {lab_pin.sym} 1180 1800 0 0 {name=l130 lab=vss}
T {2r, unit} 1640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=R19 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1770 0 1 {name=l131 lab=h5}
C {lab_pin.sym} 1600 1830 0 1 {name=l132 lab=dacout}
C {lab_pin.sym} 1580 1800 0 0 {name=l133 lab=vss}
T {copy of the leg nmos} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=M15 L=0.15 W=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l134 lab=d6}
C {lab_pin.sym} 780 2100 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 820 2130 0 1 {name=l136 lab=vbot}
C {lab_pin.sym} 820 2100 0 1 {name=l137 lab=vss}
T {2r less driver ron} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R20 W=5.73 L=8.346 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2070 0 1 {name=l138 lab=d6}
C {lab_pin.sym} 1200 2130 0 1 {name=l139 lab=h6}
C {lab_pin.sym} 1180 2100 0 0 {name=l140 lab=vss}
T {2r, unit} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R21 W=5.73 L=8.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l141 lab=h6}
C {lab_pin.sym} 1600 2130 0 1 {name=l142 lab=n0}
C {lab_pin.sym} 1580 2100 0 0 {name=l143 lab=vss}
