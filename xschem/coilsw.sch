v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=coil}
C {iopin.sym} -300 40 0 1 {name=p2 lab=mid}
C {ipin.sym} -300 80 0 0 {name=p3 lab=on}
C {iopin.sym} -300 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vss}
T {lvt, 1.4 ohm at ss with source at mid} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSW L=0.15 W=5000 nf=500 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=coil}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {200k keeper, 4.5 uA} 550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 0 0 0 {name=RK1 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
T {matches RK1, mid at half the rail} 810 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 780 0 0 0 {name=RK2 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 780 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=vss}
