v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -60 0 -80 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdiv dir=inout}
L 4 60 0 80 0 {}
T {vdiv} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -60 20 -80 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
