v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q2_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {parallel inputs} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MA2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=sA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=q1_b}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {parallel inputs} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MA3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=xA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=sA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {series with inputs} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MA4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=xA}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=q2_b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=tA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {stack of two} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MA5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=tA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=q1_b}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {stack of two} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MA6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=yA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {precharge} 2040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=yA}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=xA}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=uA}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {x1 like the clock device} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MA8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=uA}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {1 um, 1 ghz at ss} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MA9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=q2_b}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=yA}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vdd}
T {drives next stage and inverter} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MA10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l37 lab=q2_b}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vdd}
T {reset pull-up, min size} 1240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MA11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=q2_b}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vA}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {stack of three} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MA12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=vA}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=yA}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=wA}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {stack of three} 2040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=wA}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {stack of three} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MB1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l53 lab=sB}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 420 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
T {parallel inputs} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MB2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=sB}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=swallow}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vdd}
T {parallel inputs} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MB3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=xB}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=sB}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
T {series with inputs} 1240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MB4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=xB}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=tB}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=vss}
T {stack of two} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MB5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=tB}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=swallow}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=vss}
T {stack of two} 2040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MB6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=yB}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vdd}
T {precharge} 40 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MB7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=yB}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=xB}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=uB}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=vss}
T {x1 like the clock device} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=uB}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=vss}
T {1 um, 1 ghz at ss} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MB9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l85 lab=q1_b}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=yB}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=vdd}
T {drives next stage and inverter} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MB10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=q1_b}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=rstb}
C {lab_pin.sym} 1620 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=vdd}
T {reset pull-up, min size} 1640 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MB11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l93 lab=q1_b}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 2020 930 0 1 {name=l95 lab=vB}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=vss}
T {stack of three} 2040 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MB12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=vB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=yB}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=wB}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=vss}
T {stack of three} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MB13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=wB}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=rstb}
C {lab_pin.sym} 420 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=vss}
T {stack of three} 440 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l105 lab=q2}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=q2_b}
C {lab_pin.sym} 820 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=vdd}
T {light load on q2_b} 840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=q2}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=q2_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=vss}
T {light load on q2_b} 1240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=q2}
C {lab_pin.sym} 1620 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vdd}
T {drives six flop clocks} 1640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=out}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 2020 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=vss}
T {drives six flop clocks} 2040 1150 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=swallow}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=rstb}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -140 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vss}
