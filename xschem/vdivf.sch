v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 1 {name=p2 lab=vdiv}
C {iopin.sym} -300 80 0 1 {name=p3 lab=vss}
T {120 ohm, 20 mV at ss with a divider pair at 1 GHz} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RF W=5.73 L=5.07 model=res_high_po spiceprefix=X mult=3}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vdiv}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {0.4 nF, 48 ns with RF} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MC L=2 W=10 nf=1 mult=2500 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=vdiv}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
