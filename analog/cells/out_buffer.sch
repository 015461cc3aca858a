v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -120 30 0 0 {name=p2 lab=inn}
C {opin.sym} -120 60 0 0 {name=p3 lab=out}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 120 0 0 {name=p5 lab=vss}
T {input coupling} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 0 0 0 0 {name=C1 value=5f why="six times the load on xp, so 85% of the tank swing reaches the inverter and the bias settles in about 7 ns"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xp}
C {asap7/cap.sym} 260 0 0 0 {name=C2 value=5f why="as C1"}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=xn}
C {asap7/res.sym} 520 0 0 0 {name=R1 value=500k why="self bias at the trip point; large so the tank sees only about 11 uS of added loss at tt"}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=yp}
C {asap7/res.sym} 780 0 0 0 {name=R2 value=500k why="as R1"}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=xn}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=yn}
T {input inverter on inp} 1020 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N1 l=21n nfin=1 why="four single-fin devices average their threshold offsets to halve the trip-point spread"}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {asap7/nfet_lvt.sym} 1300 0 0 0 {name=N2 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=yp}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N3 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=yp}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
C {asap7/nfet_lvt.sym} 260 140 0 0 {name=N4 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 280 110 0 0 {name=l21 lab=yp}
C {lab_pin.sym} 240 140 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 140 0 0 {name=l24 lab=vss}
C {asap7/pfet_lvt.sym} 520 140 0 0 {name=N5 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 540 110 0 0 {name=l25 lab=yp}
C {lab_pin.sym} 500 140 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 540 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l28 lab=vdd}
C {asap7/pfet_lvt.sym} 780 140 0 0 {name=N6 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 800 110 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 760 140 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 800 140 0 0 {name=l32 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 140 0 0 {name=N7 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 1060 110 0 0 {name=l33 lab=yp}
C {lab_pin.sym} 1020 140 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 1060 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l36 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 140 0 0 {name=N8 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 1320 110 0 0 {name=l37 lab=yp}
C {lab_pin.sym} 1280 140 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 1320 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1320 140 0 0 {name=l40 lab=vdd}
T {input inverter on inn} -20 220 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 280 0 0 {name=N9 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 20 250 0 0 {name=l41 lab=yn}
C {lab_pin.sym} -20 280 0 0 {name=l42 lab=xn}
C {lab_pin.sym} 20 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l44 lab=vss}
C {asap7/nfet_lvt.sym} 260 280 0 0 {name=N10 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 280 250 0 0 {name=l45 lab=yn}
C {lab_pin.sym} 240 280 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 280 310 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 280 280 0 0 {name=l48 lab=vss}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N11 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 540 250 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 500 280 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 540 310 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l52 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N12 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 800 250 0 0 {name=l53 lab=yn}
C {lab_pin.sym} 760 280 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 800 310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 800 280 0 0 {name=l56 lab=vss}
C {asap7/pfet_lvt.sym} 1040 280 0 0 {name=N13 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 1060 250 0 0 {name=l57 lab=yn}
C {lab_pin.sym} 1020 280 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 1060 310 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 280 0 0 {name=l60 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 280 0 0 {name=N14 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 1320 250 0 0 {name=l61 lab=yn}
C {lab_pin.sym} 1280 280 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 1320 310 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 280 0 0 {name=l64 lab=vdd}
C {asap7/pfet_lvt.sym} 0 420 0 0 {name=N15 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 20 390 0 0 {name=l65 lab=yn}
C {lab_pin.sym} -20 420 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 20 450 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 420 0 0 {name=l68 lab=vdd}
C {asap7/pfet_lvt.sym} 260 420 0 0 {name=N16 l=21n nfin=1 why="as N1"}
C {lab_pin.sym} 280 390 0 0 {name=l69 lab=yn}
C {lab_pin.sym} 240 420 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 280 450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=l72 lab=vdd}
T {inversion of the inn path} 500 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N17 l=21n nfin=2 why="small load on yn"}
C {lab_pin.sym} 540 390 0 0 {name=l73 lab=wn}
C {lab_pin.sym} 500 420 0 0 {name=l74 lab=yn}
C {lab_pin.sym} 540 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l76 lab=vss}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N18 l=21n nfin=3 why="one fin over N17 holds duty flat against tank swing, 35 to 100 mV at ss"}
C {lab_pin.sym} 800 390 0 0 {name=l77 lab=wn}
C {lab_pin.sym} 760 420 0 0 {name=l78 lab=yn}
C {lab_pin.sym} 800 450 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l80 lab=vdd}
T {blend of both paths} 1020 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 420 0 0 {name=N19 l=21n nfin=2 why="half of the blend, so each tank phase sets half of every edge"}
C {lab_pin.sym} 1060 390 0 0 {name=l81 lab=z}
C {lab_pin.sym} 1020 420 0 0 {name=l82 lab=yp}
C {lab_pin.sym} 1060 450 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l84 lab=vss}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N20 l=21n nfin=3 why="one fin over N19 evens rise and fall delay of the chain"}
C {lab_pin.sym} 1320 390 0 0 {name=l85 lab=z}
C {lab_pin.sym} 1280 420 0 0 {name=l86 lab=yp}
C {lab_pin.sym} 1320 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=l88 lab=vdd}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N21 l=21n nfin=2 why="as N19"}
C {lab_pin.sym} 20 530 0 0 {name=l89 lab=z}
C {lab_pin.sym} -20 560 0 0 {name=l90 lab=wn}
C {lab_pin.sym} 20 590 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l92 lab=vss}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N22 l=21n nfin=3 why="as N20"}
C {lab_pin.sym} 280 530 0 0 {name=l93 lab=z}
C {lab_pin.sym} 240 560 0 0 {name=l94 lab=wn}
C {lab_pin.sym} 280 590 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 280 560 0 0 {name=l96 lab=vdd}
T {output driver} 500 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 560 0 0 {name=N23 l=21n nfin=2 why="fanout of two into N25 and N26"}
C {lab_pin.sym} 540 530 0 0 {name=l97 lab=zb}
C {lab_pin.sym} 500 560 0 0 {name=l98 lab=z}
C {lab_pin.sym} 540 590 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l100 lab=vss}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N24 l=21n nfin=3 why="one fin over N23 evens rise and fall delay of the chain"}
C {lab_pin.sym} 800 530 0 0 {name=l101 lab=zb}
C {lab_pin.sym} 760 560 0 0 {name=l102 lab=z}
C {lab_pin.sym} 800 590 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l104 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 560 0 0 {name=N25 l=21n nfin=4 why="drives the port inverter and the divider clock, about 4 fF"}
C {lab_pin.sym} 1060 530 0 0 {name=l105 lab=out}
C {lab_pin.sym} 1020 560 0 0 {name=l106 lab=zb}
C {lab_pin.sym} 1060 590 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l108 lab=vss}
C {asap7/pfet_lvt.sym} 1300 560 0 0 {name=N26 l=21n nfin=6 why="two fins over N25 even rise and fall delay into the load"}
C {lab_pin.sym} 1320 530 0 0 {name=l109 lab=out}
C {lab_pin.sym} 1280 560 0 0 {name=l110 lab=zb}
C {lab_pin.sym} 1320 590 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1320 560 0 0 {name=l112 lab=vdd}
C {asap7/wire_load.sym} 0 700 0 0 {name=Cw_xp}
C {lab_pin.sym} 0 670 0 0 {name=l113 lab=xp}
C {lab_pin.sym} 0 730 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 260 700 0 0 {name=Cw_xn}
C {lab_pin.sym} 260 670 0 0 {name=l115 lab=xn}
C {lab_pin.sym} 260 730 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 520 700 0 0 {name=Cw_yp}
C {lab_pin.sym} 520 670 0 0 {name=l117 lab=yp}
C {lab_pin.sym} 520 730 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 780 700 0 0 {name=Cw_yn}
C {lab_pin.sym} 780 670 0 0 {name=l119 lab=yn}
C {lab_pin.sym} 780 730 0 0 {name=l120 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_wn}
C {lab_pin.sym} 1040 670 0 0 {name=l121 lab=wn}
C {lab_pin.sym} 1040 730 0 0 {name=l122 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_z}
C {lab_pin.sym} 1300 670 0 0 {name=l123 lab=z}
C {lab_pin.sym} 1300 730 0 0 {name=l124 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_zb}
C {lab_pin.sym} 0 810 0 0 {name=l125 lab=zb}
C {lab_pin.sym} 0 870 0 0 {name=l126 lab=vss}
