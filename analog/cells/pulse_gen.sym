v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 140 -60 140 -60 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=in}
L 4 -80 0 -60 0 {}
T {ref} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
L 4 -80 20 -60 20 {}
T {en} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=gate dir=inout}
L 4 80 0 60 0 {}
T {gate} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=w0 dir=in}
L 4 -80 40 -60 40 {}
T {w0} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=w1 dir=in}
L 4 -80 60 -60 60 {}
T {w1} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=hold dir=in}
L 4 -80 80 -60 80 {}
T {hold} -55 74 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=pulse dir=inout}
L 4 80 20 60 20 {}
T {pulse} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=strobe_release dir=inout}
L 4 80 40 60 40 {}
T {strobe_release} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=strobe_hold dir=inout}
L 4 80 60 60 60 {}
T {strobe_hold} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 4 80 80 60 80 {}
T {vdd} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 4 80 100 60 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
