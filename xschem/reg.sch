v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 ua reference diode, l 0.5 quarters the gate load} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MNT L=0.5 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, 8x mnb, loop gain after the divider} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M1 L=0.5 W=24.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, vin down to 0.8 v} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=M2 L=0.5 W=24.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, vin down to 0.8 v} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=MP1 L=1 W=38.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fold source, tail/2 + 30 ua} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP2 L=1 W=38.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fold source, tail/2 + 30 ua} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MP3 L=0.5 W=20.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 0 0 0 {name=MP4 L=0.5 W=20.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=1 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN2 L=1 W=2.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror load} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNS L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {20 ua standing current in md, unit of mnb} 750 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MD L=0.25 W=1.93 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode holds pgate to the rail, same vt as the pass} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MPASS L=0.25 W=116.0 nf=29 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass, 60x md, regular vt keeps the cascode out of triode} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MBL L=0.5 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {100 ua bleed, light-load bandwidth, unit of mnb} 1530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 200 0 0 {name=MPB L=1 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {fold bias diode, 4x for 40 ua} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=MNPB L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {40 ua copy, pulls vpb down in 10 ns at the enable} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPC L=1 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode, about 0.3 v on mp1} 230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MNPC L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 ua copy, unit of mnb} 490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MCAP L=4 W=10 nf=1 mult=880 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {300 pf, short l for low esr} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pass off when en low} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges vreg} 1270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {off: mirrors cut} 1530 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {min size, static} 1790 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 2050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RF1 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {vreg 1.2 vin, ring runs flatter} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=RF2a W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {five units} 490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RF2b W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {five units} 750 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=RF2c W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {five units} 1010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=RF2d W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {five units} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RF2e W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
T {five units} 1530 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=vin}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vpb}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vpb}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=y1}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=pgate}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=y1}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 480 170 0 1 {name=l37 lab=pgate}
C {lab_pin.sym} 440 200 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 480 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 740 170 0 1 {name=l41 lab=pgate}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 740 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1000 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 960 200 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 1000 230 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 1000 200 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1260 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=pgate}
C {lab_pin.sym} 1260 230 0 1 {name=l51 lab=vreg}
C {lab_pin.sym} 1260 200 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1520 170 0 1 {name=l53 lab=vreg}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 1520 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1780 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1740 200 0 0 {name=l58 lab=vpb}
C {lab_pin.sym} 1780 230 0 1 {name=l59 lab=vpb}
C {lab_pin.sym} 1780 200 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2040 170 0 1 {name=l61 lab=vpb}
C {lab_pin.sym} 2000 200 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 2040 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2040 200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l66 lab=vpc}
C {lab_pin.sym} 220 430 0 1 {name=l67 lab=vpc}
C {lab_pin.sym} 220 400 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 480 370 0 1 {name=l69 lab=vpc}
C {lab_pin.sym} 440 400 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 480 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 740 370 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 700 400 0 0 {name=l74 lab=vreg}
C {lab_pin.sym} 740 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1000 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1000 430 0 1 {name=l79 lab=pgate}
C {lab_pin.sym} 1000 400 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1260 370 0 1 {name=l81 lab=vreg}
C {lab_pin.sym} 1220 400 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1260 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1520 370 0 1 {name=l85 lab=ibias}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1520 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1740 400 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1780 430 0 1 {name=l91 lab=enb}
C {lab_pin.sym} 1780 400 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 2040 370 0 1 {name=l93 lab=enb}
C {lab_pin.sym} 2000 400 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2040 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2040 400 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 200 570 0 1 {name=l97 lab=vreg}
C {lab_pin.sym} 200 630 0 1 {name=l98 lab=fb}
C {lab_pin.sym} 180 600 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 460 570 0 1 {name=l100 lab=fb}
C {lab_pin.sym} 460 630 0 1 {name=l101 lab=f1}
C {lab_pin.sym} 440 600 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 720 570 0 1 {name=l103 lab=f1}
C {lab_pin.sym} 720 630 0 1 {name=l104 lab=f2}
C {lab_pin.sym} 700 600 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 980 570 0 1 {name=l106 lab=f2}
C {lab_pin.sym} 980 630 0 1 {name=l107 lab=f3}
C {lab_pin.sym} 960 600 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1240 570 0 1 {name=l109 lab=f3}
C {lab_pin.sym} 1240 630 0 1 {name=l110 lab=f4}
C {lab_pin.sym} 1220 600 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1500 570 0 1 {name=l112 lab=f4}
C {lab_pin.sym} 1500 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l114 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vin}
C {opin.sym} -100 40 0 0 {name=p2 lab=vreg}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {ipin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 160 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p6 lab=vss}
