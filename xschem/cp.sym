v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=icp0 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=icp1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=icp2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=icp3 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=en dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=ibias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {up} -75 -6 0 0 0.15 0.15 {}
T {upb} -75 14 0 0 0.15 0.15 {}
T {dn} -75 34 0 0 0.15 0.15 {}
T {dnb} -75 54 0 0 0.15 0.15 {}
T {icp0} -75 74 0 0 0.15 0.15 {}
T {icp1} -75 94 0 0 0.15 0.15 {}
T {icp2} -75 114 0 0 0.15 0.15 {}
T {icp3} -75 134 0 0 0.15 0.15 {}
T {en} -75 154 0 0 0.15 0.15 {}
T {ibias} -75 174 0 0 0.15 0.15 {}
T {vctrl} 75 -6 0 1 0.15 0.15 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 204 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
