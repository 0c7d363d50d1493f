v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=next0}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=count0}
T {x1, 500 mhz at most} -60 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 400 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -20 0 0 {name=l5 lab=down0}
C {lab_pin.sym} 360 20 0 0 {name=l6 lab=m0}
C {lab_pin.sym} 360 60 0 0 {name=l7 lab=load}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=next0}
T {load m or count down} 340 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 -20 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 710 0 0 0 {name=l10 lab=next1}
C {lab_pin.sym} 710 20 0 0 {name=l11 lab=rstb}
C {lab_pin.sym} 890 -20 0 1 {name=l12 lab=count1}
T {x1, 500 mhz at most} 740 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 1200 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -20 0 0 {name=l13 lab=down1}
C {lab_pin.sym} 1160 20 0 0 {name=l14 lab=m1}
C {lab_pin.sym} 1160 60 0 0 {name=l15 lab=load}
C {lab_pin.sym} 1240 0 0 1 {name=l16 lab=next1}
T {load m or count down} 1140 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1510 -20 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 1510 0 0 0 {name=l18 lab=next2}
C {lab_pin.sym} 1510 20 0 0 {name=l19 lab=rstb}
C {lab_pin.sym} 1690 -20 0 1 {name=l20 lab=count2}
T {x1, 500 mhz at most} 1540 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/mux2_1.sym} 2000 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 -20 0 0 {name=l21 lab=down2}
C {lab_pin.sym} 1960 20 0 0 {name=l22 lab=m2}
C {lab_pin.sym} 1960 60 0 0 {name=l23 lab=load}
C {lab_pin.sym} 2040 0 0 1 {name=l24 lab=next2}
T {load m or count down} 1940 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l25 lab=count0}
C {lab_pin.sym} 40 300 0 1 {name=l26 lab=down0}
T {min size} -60 240 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 400 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 280 0 0 {name=l27 lab=count1}
C {lab_pin.sym} 340 320 0 0 {name=l28 lab=count0}
C {lab_pin.sym} 460 300 0 1 {name=l29 lab=down1}
T {min size} 340 240 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 800 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 740 280 0 0 {name=l30 lab=count1}
C {lab_pin.sym} 740 320 0 0 {name=l31 lab=count0}
C {lab_pin.sym} 860 300 0 1 {name=l32 lab=borrow_b}
T {min size} 740 240 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 1200 300 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 280 0 0 {name=l33 lab=count2}
C {lab_pin.sym} 1140 320 0 0 {name=l34 lab=borrow_b}
C {lab_pin.sym} 1260 300 0 1 {name=l35 lab=down2}
T {min size} 1140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3b_1.sym} 1600 300 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 260 0 0 {name=l36 lab=count2}
C {lab_pin.sym} 1540 300 0 0 {name=l37 lab=count0}
C {lab_pin.sym} 1540 340 0 0 {name=l38 lab=count1}
C {lab_pin.sym} 1660 300 0 1 {name=l39 lab=at_two}
T {count is 2} 1540 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 2000 300 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1910 280 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 1910 300 0 0 {name=l41 lab=at_two}
C {lab_pin.sym} 1910 320 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 2090 280 0 1 {name=l43 lab=load}
T {set in reset, first cycle loads m} 1940 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_2.sym} 0 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 580 0 0 {name=l44 lab=clk}
C {lab_pin.sym} -90 600 0 0 {name=l45 lab=at_two}
C {lab_pin.sym} -90 620 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 90 580 0 1 {name=l47 lab=fb_q}
C {sky130_stdcells/clkbuf_4.sym} 200 700 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 700 0 0 {name=l55 lab=fb_q}
C {lab_pin.sym} 240 700 0 1 {name=l56 lab=fb}
T {fast fb edge, so the pfd's fb flop switches as late after its input as the ref flop} -60 740 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 600 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 580 0 0 {name=l48 lab=at_two}
C {lab_pin.sym} 340 620 0 0 {name=l49 lab=odd}
C {lab_pin.sym} 460 600 0 1 {name=l50 lab=swallow_next}
T {min size} 340 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 600 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 580 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 710 600 0 0 {name=l52 lab=swallow_next}
C {lab_pin.sym} 710 620 0 0 {name=l53 lab=rstb}
C {lab_pin.sym} 890 580 0 1 {name=l54 lab=swallow}
T {high for one div23 cycle} 740 540 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=m0}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=m1}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=m2}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=odd}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=rstb}
C {opin.sym} -400 -60 0 0 {name=p7 lab=fb}
C {opin.sym} -400 -20 0 0 {name=p8 lab=swallow}
C {iopin.sym} -400 20 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 60 0 1 {name=p10 lab=vss}
