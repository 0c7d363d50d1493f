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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=m0 dir=in}
L 4 -100 20 -80 20 {}
T {m0} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=m1 dir=in}
L 4 -100 40 -80 40 {}
T {m1} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=m2 dir=in}
L 4 -100 60 -80 60 {}
T {m2} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=odd dir=in}
L 4 -100 80 -80 80 {}
T {odd} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rstb dir=in}
L 4 -100 100 -80 100 {}
T {rstb} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=fb dir=out}
L 4 100 0 80 0 {}
T {fb} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=swallow dir=out}
L 4 100 20 80 20 {}
T {swallow} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 100 40 80 40 {}
T {vdd} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 100 60 80 60 {}
T {vss} 75 54 0 1 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 80 -35 0 1 0.2 0.2 {}
