v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 100 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -60 0 -80 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=strong dir=in}
L 4 -60 20 -80 20 {}
T {strong} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
L 4 -60 40 -80 40 {}
T {en} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=grid dir=out}
L 4 60 0 80 0 {}
T {grid} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vclk dir=inout}
L 4 60 20 80 20 {}
T {vclk} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -60 60 -80 60 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -60 80 -80 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
T {@symname} -30 105 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
