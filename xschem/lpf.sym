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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=preset dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=fast dir=in}
B 5 97.5 17.5 102.5 22.5 {name=dacout dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vctrl} 75 -6 0 1 0.15 0.15 {}
T {preset} -75 -6 0 0 0.15 0.15 {}
T {fast} -75 14 0 0 0.15 0.15 {}
T {dacout} 75 14 0 1 0.15 0.15 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 84 0 0 0.2 0.2 {}
T {@name} -40 -36 0 0 0.2 0.2 {}
