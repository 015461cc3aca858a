v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_switch (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {opin.sym} -120 0 0 0 {name=p1 lab=p}
C {opin.sym} -120 30 0 0 {name=p2 lab=n}
C {ipin.sym} -120 60 0 0 {name=p3 lab=pulse}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vss}
T {switches across node A} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=252 why="with N2 about 20 Ohm at a 0.3 V common mode, 2.3 times the first sizing for the 2.3 mS gm2 of the core; leaves about 3% of the swing across the switches at ss"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pulse}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=252 why="as N1 with drain and source swapped, so p and n see the same device"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pulse}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=p}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
