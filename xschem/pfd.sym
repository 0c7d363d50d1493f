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
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=fb dir=in}
L 4 -100 20 -80 20 {}
T {fb} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=arm dir=in}
L 4 -100 40 -80 40 {}
T {arm} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
L 4 100 0 80 0 {}
T {up} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=upb dir=out}
L 4 100 20 80 20 {}
T {upb} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=out}
L 4 100 40 80 40 {}
T {dn} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
L 4 100 60 80 60 {}
T {dnb} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=near dir=out}
L 4 100 80 80 80 {}
T {near} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=ref_lost dir=out}
L 4 100 100 80 100 {}
T {ref_lost} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 4 100 120 80 120 {}
T {vdd} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 100 140 80 140 {}
T {vss} 75 134 0 1 0.15 0.15 {}
T {@symname} 0 165 0 0 0.2 0.2 {hcenter=true}
T {@name} 80 -35 0 1 0.2 0.2 {}
