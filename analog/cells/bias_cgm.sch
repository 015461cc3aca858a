v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=en}
C {opin.sym} -120 30 0 0 {name=p2 lab=ibias_n}
C {opin.sym} -120 60 0 0 {name=p3 lab=ibias_p}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 120 0 0 {name=p5 lab=vss}
T {supply switch drive} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=8 why="closes the fine_dac supply switch (about 40 fF of gate) within about 0.1 ns of en rising"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=8 why="opens the supply switch when en falls, so the disabled oscillator draws only leakage"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ibias_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {enable for the levels above} 500 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=1 why="logic level, minimum size"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ibias_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=1 why="logic level, minimum size"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ibias_n}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias_p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
