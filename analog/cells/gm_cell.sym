v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
L 4 80 0 60 0 {}
T {outp} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
L 4 80 20 60 20 {}
T {outn} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rail dir=inout}
L 4 80 40 60 40 {}
T {rail} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
L 4 80 60 60 60 {}
T {vdd} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 80 80 60 80 {}
T {vss} 55 74 0 1 0.15 0.15 {}
