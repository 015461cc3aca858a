v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 220 -60 220 -60 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fine0 dir=in}
L 4 -80 0 -60 0 {}
T {fine0} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=fine1 dir=in}
L 4 -80 20 -60 20 {}
T {fine1} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=fine2 dir=in}
L 4 -80 40 -60 40 {}
T {fine2} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=fine3 dir=in}
L 4 -80 60 -60 60 {}
T {fine3} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=fine4 dir=in}
L 4 -80 80 -60 80 {}
T {fine4} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=fine5 dir=in}
L 4 -80 100 -60 100 {}
T {fine5} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=fine6 dir=in}
L 4 -80 120 -60 120 {}
T {fine6} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=fine7 dir=in}
L 4 -80 140 -60 140 {}
T {fine7} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=fine8 dir=in}
L 4 -80 160 -60 160 {}
T {fine8} -55 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=fine9 dir=in}
L 4 -80 180 -60 180 {}
T {fine9} -55 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vreg dir=in}
L 4 -80 200 -60 200 {}
T {vreg} -55 194 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=rail1 dir=inout}
L 4 80 0 60 0 {}
T {rail1} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=rail2 dir=inout}
L 4 80 20 60 20 {}
T {rail2} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 80 40 60 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
