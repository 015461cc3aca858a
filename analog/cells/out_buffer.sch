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
C {asap7/cap.sym} 0 0 0 0 {name=C1 value=5f why="about six times the gate load on xp, so most of the tank swing reaches the first inverter"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xp}
C {asap7/cap.sym} 260 0 0 0 {name=C2 value=5f why="as C1"}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=xn}
C {asap7/res.sym} 520 0 0 0 {name=R1 value=500k why="self bias at the trip point; large so node A sees only about 10 uS of added loss"}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=xp}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=yp}
C {asap7/res.sym} 780 0 0 0 {name=R2 value=500k why="as R1"}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=xn}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=yn}
T {first self-biased inverters} 1020 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N1 l=21n nfin=2 why="self-biased, so its own offset drops out; two fins keep the gate load on xp near 1 fF"}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N2 l=21n nfin=2 why="as N1"}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=yp}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N3 l=21n nfin=2 why="as N1"}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=yn}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N4 l=21n nfin=2 why="as N1"}
C {lab_pin.sym} 280 110 0 0 {name=l21 lab=yn}
C {lab_pin.sym} 240 140 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 140 0 0 {name=l24 lab=vdd}
T {second stage, coupled and self-biased again} 500 80 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 520 140 0 0 {name=C3 value=5f why="as C1; a stage biased at its own trip point divides the offset of the next by its gain"}
C {lab_pin.sym} 520 110 0 0 {name=l25 lab=yp}
C {lab_pin.sym} 520 170 0 0 {name=l26 lab=x2p}
C {asap7/cap.sym} 780 140 0 0 {name=C4 value=5f why="as C3"}
C {lab_pin.sym} 780 110 0 0 {name=l27 lab=yn}
C {lab_pin.sym} 780 170 0 0 {name=l28 lab=x2n}
C {asap7/res.sym} 1040 140 0 0 {name=R3 value=200k why="self bias; settles within about 1 ns and loads only the first stage"}
C {lab_pin.sym} 1040 110 0 0 {name=l29 lab=x2p}
C {lab_pin.sym} 1040 170 0 0 {name=l30 lab=y2p}
C {asap7/res.sym} 1300 140 0 0 {name=R4 value=200k why="as R3"}
C {lab_pin.sym} 1300 110 0 0 {name=l31 lab=x2n}
C {lab_pin.sym} 1300 170 0 0 {name=l32 lab=y2n}
C {asap7/nfet_lvt.sym} 0 280 0 0 {name=N5 l=21n nfin=2 why="self-biased like N1"}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=y2p}
C {lab_pin.sym} -20 280 0 0 {name=l34 lab=x2p}
C {lab_pin.sym} 20 310 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=vss}
C {asap7/pfet_lvt.sym} 260 280 0 0 {name=N6 l=21n nfin=3 why="one fin over N5 evens rise and fall delay of the chain"}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=y2p}
C {lab_pin.sym} 240 280 0 0 {name=l38 lab=x2p}
C {lab_pin.sym} 280 310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l40 lab=vdd}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N7 l=21n nfin=2 why="as N5"}
C {lab_pin.sym} 540 250 0 0 {name=l41 lab=y2n}
C {lab_pin.sym} 500 280 0 0 {name=l42 lab=x2n}
C {lab_pin.sym} 540 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l44 lab=vss}
C {asap7/pfet_lvt.sym} 780 280 0 0 {name=N8 l=21n nfin=3 why="as N6"}
C {lab_pin.sym} 800 250 0 0 {name=l45 lab=y2n}
C {lab_pin.sym} 760 280 0 0 {name=l46 lab=x2n}
C {lab_pin.sym} 800 310 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 280 0 0 {name=l48 lab=vdd}
T {third stage, coupled and self-biased again} 1020 220 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 1040 280 0 0 {name=C5 value=5f why="as C3; a third stage halves the duty spread of two at 50 to 85 mV of tank swing"}
C {lab_pin.sym} 1040 250 0 0 {name=l49 lab=y2p}
C {lab_pin.sym} 1040 310 0 0 {name=l50 lab=x3p}
C {asap7/cap.sym} 1300 280 0 0 {name=C6 value=5f why="as C5"}
C {lab_pin.sym} 1300 250 0 0 {name=l51 lab=y2n}
C {lab_pin.sym} 1300 310 0 0 {name=l52 lab=x3n}
C {asap7/res.sym} 0 420 0 0 {name=R5 value=200k why="as R3"}
C {lab_pin.sym} 0 390 0 0 {name=l53 lab=x3p}
C {lab_pin.sym} 0 450 0 0 {name=l54 lab=y3p}
C {asap7/res.sym} 260 420 0 0 {name=R6 value=200k why="as R3"}
C {lab_pin.sym} 260 390 0 0 {name=l55 lab=x3n}
C {lab_pin.sym} 260 450 0 0 {name=l56 lab=y3n}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N9 l=21n nfin=2 why="as N5"}
C {lab_pin.sym} 540 390 0 0 {name=l57 lab=y3p}
C {lab_pin.sym} 500 420 0 0 {name=l58 lab=x3p}
C {lab_pin.sym} 540 450 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l60 lab=vss}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N10 l=21n nfin=3 why="as N6"}
C {lab_pin.sym} 800 390 0 0 {name=l61 lab=y3p}
C {lab_pin.sym} 760 420 0 0 {name=l62 lab=x3p}
C {lab_pin.sym} 800 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l64 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 420 0 0 {name=N11 l=21n nfin=2 why="as N5"}
C {lab_pin.sym} 1060 390 0 0 {name=l65 lab=y3n}
C {lab_pin.sym} 1020 420 0 0 {name=l66 lab=x3n}
C {lab_pin.sym} 1060 450 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l68 lab=vss}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N12 l=21n nfin=3 why="as N6"}
C {lab_pin.sym} 1320 390 0 0 {name=l69 lab=y3n}
C {lab_pin.sym} 1280 420 0 0 {name=l70 lab=x3n}
C {lab_pin.sym} 1320 450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=l72 lab=vdd}
T {inversion of the inn path} -20 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N13 l=21n nfin=2 why="small load on y3n"}
C {lab_pin.sym} 20 530 0 0 {name=l73 lab=wn}
C {lab_pin.sym} -20 560 0 0 {name=l74 lab=y3n}
C {lab_pin.sym} 20 590 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l76 lab=vss}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N14 l=21n nfin=3 why="one fin over N13 evens rise and fall delay of the chain"}
C {lab_pin.sym} 280 530 0 0 {name=l77 lab=wn}
C {lab_pin.sym} 240 560 0 0 {name=l78 lab=y3n}
C {lab_pin.sym} 280 590 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 560 0 0 {name=l80 lab=vdd}
T {blend of both paths} 500 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 560 0 0 {name=N15 l=21n nfin=2 why="half of the blend, so each tank phase sets half of every edge"}
C {lab_pin.sym} 540 530 0 0 {name=l81 lab=z}
C {lab_pin.sym} 500 560 0 0 {name=l82 lab=y3p}
C {lab_pin.sym} 540 590 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l84 lab=vss}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N16 l=21n nfin=3 why="one fin over N15 evens rise and fall delay of the chain"}
C {lab_pin.sym} 800 530 0 0 {name=l85 lab=z}
C {lab_pin.sym} 760 560 0 0 {name=l86 lab=y3p}
C {lab_pin.sym} 800 590 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l88 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 560 0 0 {name=N17 l=21n nfin=2 why="as N15"}
C {lab_pin.sym} 1060 530 0 0 {name=l89 lab=z}
C {lab_pin.sym} 1020 560 0 0 {name=l90 lab=wn}
C {lab_pin.sym} 1060 590 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l92 lab=vss}
C {asap7/pfet_lvt.sym} 1300 560 0 0 {name=N18 l=21n nfin=3 why="as N16"}
C {lab_pin.sym} 1320 530 0 0 {name=l93 lab=z}
C {lab_pin.sym} 1280 560 0 0 {name=l94 lab=wn}
C {lab_pin.sym} 1320 590 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 560 0 0 {name=l96 lab=vdd}
T {output driver} -20 640 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 700 0 0 {name=N19 l=21n nfin=2 why="fanout of two into N21 and N22"}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=zb}
C {lab_pin.sym} -20 700 0 0 {name=l98 lab=z}
C {lab_pin.sym} 20 730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l100 lab=vss}
C {asap7/pfet_lvt.sym} 260 700 0 0 {name=N20 l=21n nfin=3 why="one fin over N19 evens rise and fall delay of the chain"}
C {lab_pin.sym} 280 670 0 0 {name=l101 lab=zb}
C {lab_pin.sym} 240 700 0 0 {name=l102 lab=z}
C {lab_pin.sym} 280 730 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l104 lab=vdd}
C {asap7/nfet_lvt.sym} 520 700 0 0 {name=N21 l=21n nfin=4 why="drives the port inverter and the divider clock, about 4 fF"}
C {lab_pin.sym} 540 670 0 0 {name=l105 lab=out}
C {lab_pin.sym} 500 700 0 0 {name=l106 lab=zb}
C {lab_pin.sym} 540 730 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l108 lab=vss}
C {asap7/pfet_lvt.sym} 780 700 0 0 {name=N22 l=21n nfin=6 why="two fins over N21 even rise and fall delay into the load"}
C {lab_pin.sym} 800 670 0 0 {name=l109 lab=out}
C {lab_pin.sym} 760 700 0 0 {name=l110 lab=zb}
C {lab_pin.sym} 800 730 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 700 0 0 {name=l112 lab=vdd}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_xp}
C {lab_pin.sym} 1040 670 0 0 {name=l113 lab=xp}
C {lab_pin.sym} 1040 730 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_xn}
C {lab_pin.sym} 1300 670 0 0 {name=l115 lab=xn}
C {lab_pin.sym} 1300 730 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_yp}
C {lab_pin.sym} 0 810 0 0 {name=l117 lab=yp}
C {lab_pin.sym} 0 870 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 260 840 0 0 {name=Cw_yn}
C {lab_pin.sym} 260 810 0 0 {name=l119 lab=yn}
C {lab_pin.sym} 260 870 0 0 {name=l120 lab=vss}
C {asap7/wire_load.sym} 520 840 0 0 {name=Cw_x2p}
C {lab_pin.sym} 520 810 0 0 {name=l121 lab=x2p}
C {lab_pin.sym} 520 870 0 0 {name=l122 lab=vss}
C {asap7/wire_load.sym} 780 840 0 0 {name=Cw_x2n}
C {lab_pin.sym} 780 810 0 0 {name=l123 lab=x2n}
C {lab_pin.sym} 780 870 0 0 {name=l124 lab=vss}
C {asap7/wire_load.sym} 1040 840 0 0 {name=Cw_y2p}
C {lab_pin.sym} 1040 810 0 0 {name=l125 lab=y2p}
C {lab_pin.sym} 1040 870 0 0 {name=l126 lab=vss}
C {asap7/wire_load.sym} 1300 840 0 0 {name=Cw_y2n}
C {lab_pin.sym} 1300 810 0 0 {name=l127 lab=y2n}
C {lab_pin.sym} 1300 870 0 0 {name=l128 lab=vss}
C {asap7/wire_load.sym} 0 980 0 0 {name=Cw_x3p}
C {lab_pin.sym} 0 950 0 0 {name=l129 lab=x3p}
C {lab_pin.sym} 0 1010 0 0 {name=l130 lab=vss}
C {asap7/wire_load.sym} 260 980 0 0 {name=Cw_x3n}
C {lab_pin.sym} 260 950 0 0 {name=l131 lab=x3n}
C {lab_pin.sym} 260 1010 0 0 {name=l132 lab=vss}
C {asap7/wire_load.sym} 520 980 0 0 {name=Cw_y3p}
C {lab_pin.sym} 520 950 0 0 {name=l133 lab=y3p}
C {lab_pin.sym} 520 1010 0 0 {name=l134 lab=vss}
C {asap7/wire_load.sym} 780 980 0 0 {name=Cw_y3n}
C {lab_pin.sym} 780 950 0 0 {name=l135 lab=y3n}
C {lab_pin.sym} 780 1010 0 0 {name=l136 lab=vss}
C {asap7/wire_load.sym} 1040 980 0 0 {name=Cw_wn}
C {lab_pin.sym} 1040 950 0 0 {name=l137 lab=wn}
C {lab_pin.sym} 1040 1010 0 0 {name=l138 lab=vss}
C {asap7/wire_load.sym} 1300 980 0 0 {name=Cw_z}
C {lab_pin.sym} 1300 950 0 0 {name=l139 lab=z}
C {lab_pin.sym} 1300 1010 0 0 {name=l140 lab=vss}
C {asap7/wire_load.sym} 0 1120 0 0 {name=Cw_zb}
C {lab_pin.sym} 0 1090 0 0 {name=l141 lab=zb}
C {lab_pin.sym} 0 1150 0 0 {name=l142 lab=vss}
