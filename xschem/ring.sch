v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1 L=0.35 W=16.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, strong beside rs} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=MN1 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, balances mp} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=ME1 L=0.15 W=24.0 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small series drop} 750 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 0 0 0 {name=RS1 W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
T {about 1 kohm, flattens tuning} 1010 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MS10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MT10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=C10 model=cap_mim_m3_1 W=3.0 L=4.32 MF=1 spiceprefix=X}
T {binary band step} 1790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=MS11 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 2050 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MT11 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C11 model=cap_mim_m3_1 W=3.0 L=4.32 MF=2 spiceprefix=X}
T {binary band step} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MS12 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 750 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=MT12 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 1010 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C12 model=cap_mim_m3_1 W=3.0 L=4.32 MF=4 spiceprefix=X}
T {binary band step} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MP2 L=0.35 W=16.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, strong beside rs} 1530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 200 0 0 {name=MN2 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, balances mp} 1790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=ME2 L=0.15 W=24.0 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small series drop} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RS2 W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
T {about 1 kohm, flattens tuning} 230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MS20 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 490 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MT20 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 400 0 0 {name=C20 model=cap_mim_m3_1 W=3.0 L=4.32 MF=1 spiceprefix=X}
T {binary band step} 1010 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MS21 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 1270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MT21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 1530 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C21 model=cap_mim_m3_1 W=3.0 L=4.32 MF=2 spiceprefix=X}
T {binary band step} 1790 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MS22 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 2050 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MT22 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 600 0 0 {name=C22 model=cap_mim_m3_1 W=3.0 L=4.32 MF=4 spiceprefix=X}
T {binary band step} 490 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=MP3 L=0.35 W=16.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, strong beside rs} 750 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 600 0 0 {name=MN3 L=0.15 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, balances mp} 1010 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=ME3 L=0.15 W=24.0 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small series drop} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RS3 W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
T {about 1 kohm, flattens tuning} 1530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 600 0 0 {name=MS30 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 1790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 600 0 0 {name=MT30 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 2050 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C30 model=cap_mim_m3_1 W=3.0 L=4.32 MF=1 spiceprefix=X}
T {binary band step} 230 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MS31 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 490 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=MT31 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 750 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 800 0 0 {name=C31 model=cap_mim_m3_1 W=3.0 L=4.32 MF=2 spiceprefix=X}
T {binary band step} 1010 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MS32 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {switch r well below cap} 1270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MT32 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds the plate near n when off, min size} 1530 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 800 0 0 {name=C32 model=cap_mim_m3_1 W=3.0 L=4.32 MF=4 spiceprefix=X}
T {binary band step} 1790 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 800 0 0 {name=MPI0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 2050 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 230 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1000 0 0 {name=MPI1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 490 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 750 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1000 0 0 {name=MPI2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 1010 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 1270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1000 0 0 {name=MPE L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {holds n1 high when off} 1530 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1000 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds n2 low when off} 1790 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1000 0 0 {name=MPD L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks about 0.3 ma while stopped} 2050 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MPI L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 230 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 490 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=MPB1 L=0.35 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {light load on n3} 750 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1200 0 0 {name=MNB1 L=0.3 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {light load on n3} 1010 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1200 0 0 {name=MPB2 L=0.35 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {drives ls coupling cap} 1270 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MNB2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {drives ls coupling cap} 1530 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MPV0 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 230 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MNV0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 490 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1400 0 0 {name=MPV1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 750 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MNV1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 1010 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1400 0 0 {name=MPV2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {min size, static} 1270 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNV2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static} 1530 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1400 0 0 {name=MPVE L=0.35 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lifts the tail gates at start} 1790 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=MNVE L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail gates down on stop} 2050 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=n3}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vreg}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=n3}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=en_vreg}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=d1}
C {lab_pin.sym} 980 30 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1260 -30 0 1 {name=l16 lab=t10}
C {lab_pin.sym} 1220 0 0 0 {name=l17 lab=band0_vreg}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=t10}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=band0_vreg}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vreg}
C {lab_pin.sym} 1760 -30 0 1 {name=l24 lab=t10}
C {lab_pin.sym} 1760 30 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 2040 -30 0 1 {name=l26 lab=t11}
C {lab_pin.sym} 2000 0 0 0 {name=l27 lab=band1_vreg}
C {lab_pin.sym} 2040 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2040 0 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l30 lab=t11}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=band1_vreg}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=n1}
C {lab_pin.sym} 220 200 0 1 {name=l33 lab=vreg}
C {lab_pin.sym} 460 170 0 1 {name=l34 lab=t11}
C {lab_pin.sym} 460 230 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 740 170 0 1 {name=l36 lab=t12}
C {lab_pin.sym} 700 200 0 0 {name=l37 lab=band2_vreg}
C {lab_pin.sym} 740 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 740 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 170 0 1 {name=l40 lab=t12}
C {lab_pin.sym} 960 200 0 0 {name=l41 lab=band2_vreg}
C {lab_pin.sym} 1000 230 0 1 {name=l42 lab=n1}
C {lab_pin.sym} 1000 200 0 1 {name=l43 lab=vreg}
C {lab_pin.sym} 1240 170 0 1 {name=l44 lab=t12}
C {lab_pin.sym} 1240 230 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 1520 170 0 1 {name=l46 lab=vreg}
C {lab_pin.sym} 1480 200 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1520 230 0 1 {name=l48 lab=d2}
C {lab_pin.sym} 1520 200 0 1 {name=l49 lab=vreg}
C {lab_pin.sym} 1780 170 0 1 {name=l50 lab=d2}
C {lab_pin.sym} 1740 200 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 1780 230 0 1 {name=l52 lab=x2}
C {lab_pin.sym} 1780 200 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2040 170 0 1 {name=l54 lab=x2}
C {lab_pin.sym} 2000 200 0 0 {name=l55 lab=en_vreg}
C {lab_pin.sym} 2040 230 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 2040 200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 200 370 0 1 {name=l58 lab=d2}
C {lab_pin.sym} 200 430 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 180 400 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 480 370 0 1 {name=l61 lab=t20}
C {lab_pin.sym} 440 400 0 0 {name=l62 lab=band0_vreg}
C {lab_pin.sym} 480 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 740 370 0 1 {name=l65 lab=t20}
C {lab_pin.sym} 700 400 0 0 {name=l66 lab=band0_vreg}
C {lab_pin.sym} 740 430 0 1 {name=l67 lab=n2}
C {lab_pin.sym} 740 400 0 1 {name=l68 lab=vreg}
C {lab_pin.sym} 980 370 0 1 {name=l69 lab=t20}
C {lab_pin.sym} 980 430 0 1 {name=l70 lab=n2}
C {lab_pin.sym} 1260 370 0 1 {name=l71 lab=t21}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=band1_vreg}
C {lab_pin.sym} 1260 430 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1260 400 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1520 370 0 1 {name=l75 lab=t21}
C {lab_pin.sym} 1480 400 0 0 {name=l76 lab=band1_vreg}
C {lab_pin.sym} 1520 430 0 1 {name=l77 lab=n2}
C {lab_pin.sym} 1520 400 0 1 {name=l78 lab=vreg}
C {lab_pin.sym} 1760 370 0 1 {name=l79 lab=t21}
C {lab_pin.sym} 1760 430 0 1 {name=l80 lab=n2}
C {lab_pin.sym} 2040 370 0 1 {name=l81 lab=t22}
C {lab_pin.sym} 2000 400 0 0 {name=l82 lab=band2_vreg}
C {lab_pin.sym} 2040 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2040 400 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 220 570 0 1 {name=l85 lab=t22}
C {lab_pin.sym} 180 600 0 0 {name=l86 lab=band2_vreg}
C {lab_pin.sym} 220 630 0 1 {name=l87 lab=n2}
C {lab_pin.sym} 220 600 0 1 {name=l88 lab=vreg}
C {lab_pin.sym} 460 570 0 1 {name=l89 lab=t22}
C {lab_pin.sym} 460 630 0 1 {name=l90 lab=n2}
C {lab_pin.sym} 740 570 0 1 {name=l91 lab=vreg}
C {lab_pin.sym} 700 600 0 0 {name=l92 lab=n2}
C {lab_pin.sym} 740 630 0 1 {name=l93 lab=d3}
C {lab_pin.sym} 740 600 0 1 {name=l94 lab=vreg}
C {lab_pin.sym} 1000 570 0 1 {name=l95 lab=d3}
C {lab_pin.sym} 960 600 0 0 {name=l96 lab=n2}
C {lab_pin.sym} 1000 630 0 1 {name=l97 lab=x3}
C {lab_pin.sym} 1000 600 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1260 570 0 1 {name=l99 lab=x3}
C {lab_pin.sym} 1220 600 0 0 {name=l100 lab=en_vreg}
C {lab_pin.sym} 1260 630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1500 570 0 1 {name=l103 lab=d3}
C {lab_pin.sym} 1500 630 0 1 {name=l104 lab=n3}
C {lab_pin.sym} 1480 600 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1780 570 0 1 {name=l106 lab=t30}
C {lab_pin.sym} 1740 600 0 0 {name=l107 lab=band0_vreg}
C {lab_pin.sym} 1780 630 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1780 600 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2040 570 0 1 {name=l110 lab=t30}
C {lab_pin.sym} 2000 600 0 0 {name=l111 lab=band0_vreg}
C {lab_pin.sym} 2040 630 0 1 {name=l112 lab=n3}
C {lab_pin.sym} 2040 600 0 1 {name=l113 lab=vreg}
C {lab_pin.sym} 200 770 0 1 {name=l114 lab=t30}
C {lab_pin.sym} 200 830 0 1 {name=l115 lab=n3}
C {lab_pin.sym} 480 770 0 1 {name=l116 lab=t31}
C {lab_pin.sym} 440 800 0 0 {name=l117 lab=band1_vreg}
C {lab_pin.sym} 480 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 480 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 740 770 0 1 {name=l120 lab=t31}
C {lab_pin.sym} 700 800 0 0 {name=l121 lab=band1_vreg}
C {lab_pin.sym} 740 830 0 1 {name=l122 lab=n3}
C {lab_pin.sym} 740 800 0 1 {name=l123 lab=vreg}
C {lab_pin.sym} 980 770 0 1 {name=l124 lab=t31}
C {lab_pin.sym} 980 830 0 1 {name=l125 lab=n3}
C {lab_pin.sym} 1260 770 0 1 {name=l126 lab=t32}
C {lab_pin.sym} 1220 800 0 0 {name=l127 lab=band2_vreg}
C {lab_pin.sym} 1260 830 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1260 800 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1520 770 0 1 {name=l130 lab=t32}
C {lab_pin.sym} 1480 800 0 0 {name=l131 lab=band2_vreg}
C {lab_pin.sym} 1520 830 0 1 {name=l132 lab=n3}
C {lab_pin.sym} 1520 800 0 1 {name=l133 lab=vreg}
C {lab_pin.sym} 1760 770 0 1 {name=l134 lab=t32}
C {lab_pin.sym} 1760 830 0 1 {name=l135 lab=n3}
C {lab_pin.sym} 2040 770 0 1 {name=l136 lab=vreg}
C {lab_pin.sym} 2000 800 0 0 {name=l137 lab=band0}
C {lab_pin.sym} 2040 830 0 1 {name=l138 lab=bandb0}
C {lab_pin.sym} 2040 800 0 1 {name=l139 lab=vreg}
C {lab_pin.sym} 220 970 0 1 {name=l140 lab=bandb0}
C {lab_pin.sym} 180 1000 0 0 {name=l141 lab=band0}
C {lab_pin.sym} 220 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 480 970 0 1 {name=l144 lab=vreg}
C {lab_pin.sym} 440 1000 0 0 {name=l145 lab=band1}
C {lab_pin.sym} 480 1030 0 1 {name=l146 lab=bandb1}
C {lab_pin.sym} 480 1000 0 1 {name=l147 lab=vreg}
C {lab_pin.sym} 740 970 0 1 {name=l148 lab=bandb1}
C {lab_pin.sym} 700 1000 0 0 {name=l149 lab=band1}
C {lab_pin.sym} 740 1030 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1000 970 0 1 {name=l152 lab=vreg}
C {lab_pin.sym} 960 1000 0 0 {name=l153 lab=band2}
C {lab_pin.sym} 1000 1030 0 1 {name=l154 lab=bandb2}
C {lab_pin.sym} 1000 1000 0 1 {name=l155 lab=vreg}
C {lab_pin.sym} 1260 970 0 1 {name=l156 lab=bandb2}
C {lab_pin.sym} 1220 1000 0 0 {name=l157 lab=band2}
C {lab_pin.sym} 1260 1030 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1260 1000 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 970 0 1 {name=l160 lab=vreg}
C {lab_pin.sym} 1480 1000 0 0 {name=l161 lab=en_vreg}
C {lab_pin.sym} 1520 1030 0 1 {name=l162 lab=n1}
C {lab_pin.sym} 1520 1000 0 1 {name=l163 lab=vreg}
C {lab_pin.sym} 1780 970 0 1 {name=l164 lab=n2}
C {lab_pin.sym} 1740 1000 0 0 {name=l165 lab=enb}
C {lab_pin.sym} 1780 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1780 1000 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2040 970 0 1 {name=l168 lab=vreg}
C {lab_pin.sym} 2000 1000 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 2040 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2040 1000 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 220 1170 0 1 {name=l172 lab=vreg}
C {lab_pin.sym} 180 1200 0 0 {name=l173 lab=en}
C {lab_pin.sym} 220 1230 0 1 {name=l174 lab=enb}
C {lab_pin.sym} 220 1200 0 1 {name=l175 lab=vreg}
C {lab_pin.sym} 480 1170 0 1 {name=l176 lab=enb}
C {lab_pin.sym} 440 1200 0 0 {name=l177 lab=en}
C {lab_pin.sym} 480 1230 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 480 1200 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 740 1170 0 1 {name=l180 lab=vreg}
C {lab_pin.sym} 700 1200 0 0 {name=l181 lab=n3}
C {lab_pin.sym} 740 1230 0 1 {name=l182 lab=b1}
C {lab_pin.sym} 740 1200 0 1 {name=l183 lab=vreg}
C {lab_pin.sym} 1000 1170 0 1 {name=l184 lab=b1}
C {lab_pin.sym} 960 1200 0 0 {name=l185 lab=n3}
C {lab_pin.sym} 1000 1230 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1000 1200 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1260 1170 0 1 {name=l188 lab=vreg}
C {lab_pin.sym} 1220 1200 0 0 {name=l189 lab=b1}
C {lab_pin.sym} 1260 1230 0 1 {name=l190 lab=out}
C {lab_pin.sym} 1260 1200 0 1 {name=l191 lab=vreg}
C {lab_pin.sym} 1520 1170 0 1 {name=l192 lab=out}
C {lab_pin.sym} 1480 1200 0 0 {name=l193 lab=b1}
C {lab_pin.sym} 1520 1230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 1370 0 1 {name=l196 lab=vreg}
C {lab_pin.sym} 180 1400 0 0 {name=l197 lab=bandb0}
C {lab_pin.sym} 220 1430 0 1 {name=l198 lab=band0_vreg}
C {lab_pin.sym} 220 1400 0 1 {name=l199 lab=vreg}
C {lab_pin.sym} 480 1370 0 1 {name=l200 lab=band0_vreg}
C {lab_pin.sym} 440 1400 0 0 {name=l201 lab=bandb0}
C {lab_pin.sym} 480 1430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 740 1370 0 1 {name=l204 lab=vreg}
C {lab_pin.sym} 700 1400 0 0 {name=l205 lab=bandb1}
C {lab_pin.sym} 740 1430 0 1 {name=l206 lab=band1_vreg}
C {lab_pin.sym} 740 1400 0 1 {name=l207 lab=vreg}
C {lab_pin.sym} 1000 1370 0 1 {name=l208 lab=band1_vreg}
C {lab_pin.sym} 960 1400 0 0 {name=l209 lab=bandb1}
C {lab_pin.sym} 1000 1430 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1000 1400 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1260 1370 0 1 {name=l212 lab=vreg}
C {lab_pin.sym} 1220 1400 0 0 {name=l213 lab=bandb2}
C {lab_pin.sym} 1260 1430 0 1 {name=l214 lab=band2_vreg}
C {lab_pin.sym} 1260 1400 0 1 {name=l215 lab=vreg}
C {lab_pin.sym} 1520 1370 0 1 {name=l216 lab=band2_vreg}
C {lab_pin.sym} 1480 1400 0 0 {name=l217 lab=bandb2}
C {lab_pin.sym} 1520 1430 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1780 1370 0 1 {name=l220 lab=vreg}
C {lab_pin.sym} 1740 1400 0 0 {name=l221 lab=enb}
C {lab_pin.sym} 1780 1430 0 1 {name=l222 lab=en_vreg}
C {lab_pin.sym} 1780 1400 0 1 {name=l223 lab=vreg}
C {lab_pin.sym} 2040 1370 0 1 {name=l224 lab=en_vreg}
C {lab_pin.sym} 2000 1400 0 0 {name=l225 lab=enb}
C {lab_pin.sym} 2040 1430 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2040 1400 0 1 {name=l227 lab=vss}
C {iopin.sym} -200 0 0 1 {name=p1 lab=vreg}
C {ipin.sym} -200 40 0 0 {name=p2 lab=band0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=band1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=band2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=en}
C {opin.sym} -100 200 0 0 {name=p6 lab=out}
C {iopin.sym} -200 240 0 1 {name=p7 lab=vss}
