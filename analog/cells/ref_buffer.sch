v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buffer (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} -120 30 0 0 {name=p2 lab=out}
C {iopin.sym} -120 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vss}
T {input stage} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=4 why="0.4 fF on the 200 Ohm reference pin, turns the 30 ps input edge into 8 ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=4 why="as N1, trip point near mid-rail"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {output stage} 500 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=12 why="fanout 3, 6 ps edges into about 3 fF of pulse_gen and logic clock"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=12 why="as N3"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/wire_load.sym} 1040 0 0 0 {name=Cw_mid}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
