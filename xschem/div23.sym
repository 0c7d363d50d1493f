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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=swallow dir=in}
L 4 -100 20 -80 20 {}
T {swallow} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rstb dir=in}
L 4 -100 40 -80 40 {}
T {rstb} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 0 80 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 100 20 80 20 {}
T {vdd} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 100 40 80 40 {}
T {vss} 75 34 0 1 0.15 0.15 {}
T {@symname} 0 65 0 0 0.2 0.2 {hcenter=true}
T {@name} 80 -35 0 1 0.2 0.2 {}
