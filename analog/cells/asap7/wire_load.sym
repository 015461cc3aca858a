v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=capacitor
format="@name @pinlist \{wire_ff*cap_scale*1e-15\}"
template="name=Cw_net"
}
V {}
S {}
E {}
L 8 0 -30 0 -5 {}
L 8 0 5 0 30 {}
L 8 -10 -5 10 -5 {}
L 8 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {wire} 15 -10 0 0 0.15 0.15 {layer=8}
