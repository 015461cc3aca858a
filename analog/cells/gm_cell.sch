v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -120 30 0 0 {name=p2 lab=inn}
C {opin.sym} -120 60 0 0 {name=p3 lab=outp}
C {opin.sym} -120 90 0 0 {name=p4 lab=outn}
C {opin.sym} -120 120 0 0 {name=p5 lab=rail}
C {iopin.sym} -120 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -120 180 0 0 {name=p7 lab=vss}
T {main inverters} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=56 why="with N2 about 2.4 mS a side at tt (rail 0.48 V, about 2 uA a fin), 2.4 times the first core, for about 90 fF a node at 4 GHz"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=56 why="equal to N1, trip point near half the rail"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=rail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=56 why="as N1"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=56 why="as N2"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=rail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {common-mode inverters} 1020 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=45 why="with N9 1.6 times the main gm on common mode, so the gyrator's common-mode loop gain stays near 0.4"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=45 why="matches N5"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=rail}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=45 why="as N5"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=outn}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=45 why="as N6"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=rail}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vdd}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=45 why="equal to N5 so the differential conductance of the four cancels"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vss}
C {asap7/pfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=45 why="matches N9"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=rail}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=45 why="as N9"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
C {asap7/pfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=45 why="as N10"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=rail}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vdd}
T {rail} -20 220 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 0 280 0 0 {name=C1 value=280f why="holds the rail against the second-harmonic current; with the fixed-share resistor the rail settles in about 0.2 ns"}
C {lab_pin.sym} 0 250 0 0 {name=l49 lab=rail}
C {lab_pin.sym} 0 310 0 0 {name=l50 lab=vss}
