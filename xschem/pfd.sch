v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=clear_b}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=qup}
T {state, x1 drive is enough} -60 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -20 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 310 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 310 20 0 0 {name=l7 lab=clear_b}
C {lab_pin.sym} 490 -20 0 1 {name=l8 lab=qdn}
T {state, matches up state} 340 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 720 -40 0 0 {name=l9 lab=qup}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 720 40 0 0 {name=l11 lab=arm_b}
C {lab_pin.sym} 880 0 0 1 {name=l12 lab=clear_early_b}
T {one gate, short reset path} 740 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1200 0 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 0 0 0 {name=l13 lab=clear_early_b}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=clear_b}
T {reset outlasts slower flop} 1140 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l15 lab=arm}
C {lab_pin.sym} 1640 0 0 1 {name=l16 lab=arm_b}
T {min size, static} 1540 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2000 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 -20 0 0 {name=l17 lab=qdn}
C {lab_pin.sym} 1940 20 0 0 {name=l18 lab=ref_lost}
C {lab_pin.sym} 2060 0 0 1 {name=l19 lab=lost_next}
T {keeps ref_lost set} 1940 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 280 0 0 {name=l20 lab=fb}
C {lab_pin.sym} -90 300 0 0 {name=l21 lab=lost_next}
C {lab_pin.sym} -90 320 0 0 {name=l22 lab=arm}
C {lab_pin.sym} 90 280 0 1 {name=l23 lab=ref_lost}
T {cleared by arm} -60 240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 300 0 0 {name=l24 lab=ref_lost}
C {lab_pin.sym} 440 300 0 1 {name=l25 lab=lost_b}
T {min size, static} 340 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd2_1.sym} 800 300 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 300 0 0 {name=l26 lab=qup}
C {lab_pin.sym} 840 300 0 1 {name=l27 lab=qup_mid}
T {200 ps at tt, near window} 740 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd2_1.sym} 1200 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 300 0 0 {name=l28 lab=qdn}
C {lab_pin.sym} 1240 300 0 1 {name=l29 lab=qdn_mid}
T {200 ps at tt, near window} 1140 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlymetal6s2s_1.sym} 1600 300 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 300 0 0 {name=l30 lab=qup_mid}
C {lab_pin.sym} 1640 300 0 1 {name=l31 lab=qup_late}
T {200 ps at tt, near window} 1540 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dlymetal6s2s_1.sym} 2000 300 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 300 0 0 {name=l32 lab=qdn_mid}
C {lab_pin.sym} 2040 300 0 1 {name=l33 lab=qdn_late}
T {200 ps at tt, near window} 1940 240 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 600 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 580 0 0 {name=l34 lab=ref}
C {lab_pin.sym} -90 600 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -90 620 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 90 580 0 1 {name=l37 lab=dummy_q}
T {dummy, matches fb clock load} -60 540 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 400 600 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 580 0 0 {name=l38 lab=qup}
C {lab_pin.sym} 340 620 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l40 lab=dummy_or}
T {dummy, matches qdn load} 340 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 800 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 710 590 0 0 {name=l41 lab=qup_late}
C {lab_pin.sym} 710 610 0 0 {name=l42 lab=qdn}
C {lab_pin.sym} 890 590 0 1 {name=l43 lab=fb_early}
T {samples once per cycle} 740 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1110 590 0 0 {name=l44 lab=qdn_late}
C {lab_pin.sym} 1110 610 0 0 {name=l45 lab=qup}
C {lab_pin.sym} 1290 590 0 1 {name=l46 lab=ref_early}
T {samples once per cycle} 1140 540 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1600 600 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 580 0 0 {name=l47 lab=fb_early}
C {lab_pin.sym} 1540 620 0 0 {name=l48 lab=ref_early}
C {lab_pin.sym} 1660 600 0 1 {name=l49 lab=near}
T {min size, slow output} 1540 540 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2000 600 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1940 580 0 0 {name=l50 lab=qup}
C {lab_pin.sym} 1940 620 0 0 {name=l51 lab=lost_b}
C {lab_pin.sym} 2060 600 0 1 {name=l52 lab=up_gate}
T {x2 for pass gate and inverter} 1940 540 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 0 900 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 880 0 0 {name=l53 lab=qdn}
C {lab_pin.sym} -60 920 0 0 {name=l54 lab=lost_b}
C {lab_pin.sym} 60 900 0 1 {name=l55 lab=dn_gate}
T {x2 for pass gate and inverter} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l56 lab=up_gate}
C {lab_pin.sym} 380 900 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=l58 lab=up_pass}
C {lab_pin.sym} 420 900 0 1 {name=l59 lab=vss}
T {wider p evens edges, skew} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M2 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l60 lab=up_gate}
C {lab_pin.sym} 780 900 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 870 0 1 {name=l62 lab=up_pass}
C {lab_pin.sym} 820 900 0 1 {name=l63 lab=vdd}
T {wider p evens edges, skew} 840 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l64 lab=dn_gate}
C {lab_pin.sym} 1180 900 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l66 lab=dn_pass}
C {lab_pin.sym} 1220 900 0 1 {name=l67 lab=vss}
T {wider p evens edges, skew} 1240 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M4 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l68 lab=dn_gate}
C {lab_pin.sym} 1580 900 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1620 870 0 1 {name=l70 lab=dn_pass}
C {lab_pin.sym} 1620 900 0 1 {name=l71 lab=vdd}
T {wider p evens edges, skew} 1640 850 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 900 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 900 0 0 {name=l72 lab=up_gate}
C {lab_pin.sym} 2040 900 0 1 {name=l73 lab=up_mid}
T {delay matched to pass gate} 1940 840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1200 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1200 0 0 {name=l74 lab=dn_gate}
C {lab_pin.sym} 40 1200 0 1 {name=l75 lab=dn_mid}
T {delay matched to pass gate} -60 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 400 1200 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1200 0 0 {name=l76 lab=up_pass}
C {lab_pin.sym} 440 1200 0 1 {name=l77 lab=up}
T {pump switch drive} 340 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 800 1200 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1200 0 0 {name=l78 lab=up_mid}
C {lab_pin.sym} 840 1200 0 1 {name=l79 lab=upb}
T {pump switch drive} 740 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1200 1200 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 1200 0 0 {name=l80 lab=dn_pass}
C {lab_pin.sym} 1240 1200 0 1 {name=l81 lab=dn}
T {pump switch drive} 1140 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1600 1200 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 1200 0 0 {name=l82 lab=dn_mid}
C {lab_pin.sym} 1640 1200 0 1 {name=l83 lab=dnb}
T {pump switch drive} 1540 1140 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=arm}
C {opin.sym} -400 -180 0 0 {name=p4 lab=up}
C {opin.sym} -400 -140 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -100 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p7 lab=dnb}
C {opin.sym} -400 -20 0 0 {name=p8 lab=near}
C {opin.sym} -400 20 0 0 {name=p9 lab=ref_lost}
C {iopin.sym} -400 60 0 1 {name=p10 lab=vdd}
C {iopin.sym} -400 100 0 1 {name=p11 lab=vss}
