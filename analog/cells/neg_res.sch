v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neg_res (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {opin.sym} -120 0 0 0 {name=p1 lab=p}
C {opin.sym} -120 30 0 0 {name=p2 lab=n}
C {iopin.sym} -120 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vss}
T {cross-coupled inverters} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=56 why="equal to the gm_cell main inverter: the swing recovers faster after a pulse, which lifts the correction of an early tank by about 6 degrees at ss"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=56 why="matches N1 for the same trip point as the gm cells on a shared rail"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=56 why="as N1"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=56 why="as N2"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=n}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
