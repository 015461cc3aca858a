v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 180 -60 180 -60 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk2 dir=in}
L 4 -80 0 -60 0 {}
T {clk2} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk_osc dir=in}
L 4 -80 20 -60 20 {}
T {clk_osc} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p0 dir=in}
L 4 -80 40 -60 40 {}
T {p0} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p1 dir=in}
L 4 -80 60 -60 60 {}
T {p1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p2 dir=in}
L 4 -80 80 -60 80 {}
T {p2} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=p3 dir=in}
L 4 -80 100 -60 100 {}
T {p3} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=s dir=in}
L 4 -80 120 -60 120 {}
T {s} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=sync dir=in}
L 4 -80 140 -60 140 {}
T {sync} -55 134 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=mc dir=inout}
L 4 80 0 60 0 {}
T {mc} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
L 4 80 20 60 20 {}
T {out} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 80 40 60 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
