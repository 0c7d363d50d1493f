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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=code5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=dacout dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {code0} -75 -6 0 0 0.15 0.15 {}
T {code1} -75 14 0 0 0.15 0.15 {}
T {code2} -75 34 0 0 0.15 0.15 {}
T {code3} -75 54 0 0 0.15 0.15 {}
T {code4} -75 74 0 0 0.15 0.15 {}
T {code5} -75 94 0 0 0.15 0.15 {}
T {en} -75 114 0 0 0.15 0.15 {}
T {dacout} 75 -6 0 1 0.15 0.15 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 144 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
