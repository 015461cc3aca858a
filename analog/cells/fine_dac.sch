v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_dac (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=f0}
C {ipin.sym} -120 30 0 0 {name=p2 lab=f1}
C {ipin.sym} -120 60 0 0 {name=p3 lab=f2}
C {ipin.sym} -120 90 0 0 {name=p4 lab=f3}
C {ipin.sym} -120 120 0 0 {name=p5 lab=f4}
C {ipin.sym} -120 150 0 0 {name=p6 lab=f5}
C {ipin.sym} -120 180 0 0 {name=p7 lab=f6}
C {ipin.sym} -120 210 0 0 {name=p8 lab=f7}
C {ipin.sym} -120 240 0 0 {name=p9 lab=f8}
C {ipin.sym} -120 270 0 0 {name=p10 lab=f9}
C {ipin.sym} -120 300 0 0 {name=p11 lab=ibias}
C {opin.sym} -120 330 0 0 {name=p12 lab=rail1}
C {opin.sym} -120 360 0 0 {name=p13 lab=rail2}
C {iopin.sym} -120 390 0 0 {name=p14 lab=vdd}
C {iopin.sym} -120 420 0 0 {name=p15 lab=vss}
T {binary current cells} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=1 why="0.3 uA per fin from the bias line, the LSB cell"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=m0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=1 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dac}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=f0}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=m0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=2 why="2 LSB cells"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=m1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/nfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=2 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=dac}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=f1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=4 why="4 LSB cells"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=m2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/nfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=4 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=dac}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=f2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=m2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=8 why="8 LSB cells"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=m3}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
C {asap7/nfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=8 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=dac}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=f3}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=m3}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vss}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=16 why="16 LSB cells"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=m4}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vss}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=16 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=dac}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=f4}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=m4}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=32 why="32 LSB cells"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=m5}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=32 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=dac}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=f5}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=m5}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vss}
C {asap7/nfet_lvt.sym} 0 280 0 0 {name=N13 l=21n nfin=64 why="64 LSB cells"}
C {lab_pin.sym} 20 250 0 0 {name=l49 lab=m6}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 20 310 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l52 lab=vss}
C {asap7/nfet_lvt.sym} 260 280 0 0 {name=N14 l=21n nfin=64 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=dac}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=f6}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=m6}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=vss}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N15 l=21n nfin=128 why="128 LSB cells"}
C {lab_pin.sym} 540 250 0 0 {name=l57 lab=m7}
C {lab_pin.sym} 500 280 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 540 310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l60 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N16 l=21n nfin=128 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 800 250 0 0 {name=l61 lab=dac}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=f7}
C {lab_pin.sym} 800 310 0 0 {name=l63 lab=m7}
C {lab_pin.sym} 800 280 0 0 {name=l64 lab=vss}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N17 l=21n nfin=256 why="256 LSB cells"}
C {lab_pin.sym} 1060 250 0 0 {name=l65 lab=m8}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1060 310 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l68 lab=vss}
C {asap7/nfet_lvt.sym} 1300 280 0 0 {name=N18 l=21n nfin=256 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 1320 250 0 0 {name=l69 lab=dac}
C {lab_pin.sym} 1280 280 0 0 {name=l70 lab=f8}
C {lab_pin.sym} 1320 310 0 0 {name=l71 lab=m8}
C {lab_pin.sym} 1320 280 0 0 {name=l72 lab=vss}
C {asap7/nfet_lvt.sym} 0 420 0 0 {name=N19 l=21n nfin=512 why="512 LSB cells"}
C {lab_pin.sym} 20 390 0 0 {name=l73 lab=m9}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l76 lab=vss}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N20 l=21n nfin=512 why="switch scaled with its cell so every bit sees the same drop"}
C {lab_pin.sym} 280 390 0 0 {name=l77 lab=dac}
C {lab_pin.sym} 240 420 0 0 {name=l78 lab=f9}
C {lab_pin.sym} 280 450 0 0 {name=l79 lab=m9}
C {lab_pin.sym} 280 420 0 0 {name=l80 lab=vss}
T {code mirror to the rails} 500 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N21 l=21n nfin=64 why="20 uA always on, so N22 never starves and its node settles in tens of ps at code 0"}
C {lab_pin.sym} 540 390 0 0 {name=l81 lab=dac}
C {lab_pin.sym} 500 420 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 540 450 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=vss}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N22 l=21n nfin=320 why="about 1 uA per fin at full scale, weak inversion"}
C {lab_pin.sym} 800 390 0 0 {name=l85 lab=dac}
C {lab_pin.sym} 760 420 0 0 {name=l86 lab=dac}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l88 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 420 0 0 {name=N23 l=21n nfin=66 why="0.21 of the code current, 66 uA per rail at full scale, so the LSB stays under 0.02% of f at code 0"}
C {lab_pin.sym} 1060 390 0 0 {name=l89 lab=rail1}
C {lab_pin.sym} 1020 420 0 0 {name=l90 lab=dac}
C {lab_pin.sym} 1060 450 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 420 0 0 {name=l92 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N24 l=21n nfin=66 why="as N23"}
C {lab_pin.sym} 1320 390 0 0 {name=l93 lab=rail2}
C {lab_pin.sym} 1280 420 0 0 {name=l94 lab=dac}
C {lab_pin.sym} 1320 450 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=l96 lab=vdd}
T {fixed mirror to the rails} -20 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N25 l=21n nfin=64 why="20 uA from the bias line"}
C {lab_pin.sym} 20 530 0 0 {name=l97 lab=fixed}
C {lab_pin.sym} -20 560 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 590 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l100 lab=vss}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N26 l=21n nfin=20 why="1 uA per fin, weak inversion so the rail devices stay saturated with 60 mV across them"}
C {lab_pin.sym} 280 530 0 0 {name=l101 lab=fixed}
C {lab_pin.sym} 240 560 0 0 {name=l102 lab=fixed}
C {lab_pin.sym} 280 590 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 560 0 0 {name=l104 lab=vdd}
C {asap7/pfet_lvt.sym} 520 560 0 0 {name=N27 l=21n nfin=200 why="ten times N26, the fixed part of the rail current"}
C {lab_pin.sym} 540 530 0 0 {name=l105 lab=rail1}
C {lab_pin.sym} 500 560 0 0 {name=l106 lab=fixed}
C {lab_pin.sym} 540 590 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l108 lab=vdd}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N28 l=21n nfin=224 why="12% above N27 for the neg_res cell on this rail"}
C {lab_pin.sym} 800 530 0 0 {name=l109 lab=rail2}
C {lab_pin.sym} 760 560 0 0 {name=l110 lab=fixed}
C {lab_pin.sym} 800 590 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l112 lab=vdd}
C {asap7/wire_load.sym} 1040 560 0 0 {name=Cw_m0}
C {lab_pin.sym} 1040 530 0 0 {name=l113 lab=m0}
C {lab_pin.sym} 1040 590 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 1300 560 0 0 {name=Cw_m1}
C {lab_pin.sym} 1300 530 0 0 {name=l115 lab=m1}
C {lab_pin.sym} 1300 590 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 0 700 0 0 {name=Cw_m2}
C {lab_pin.sym} 0 670 0 0 {name=l117 lab=m2}
C {lab_pin.sym} 0 730 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 260 700 0 0 {name=Cw_m3}
C {lab_pin.sym} 260 670 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 260 730 0 0 {name=l120 lab=vss}
C {asap7/wire_load.sym} 520 700 0 0 {name=Cw_m4}
C {lab_pin.sym} 520 670 0 0 {name=l121 lab=m4}
C {lab_pin.sym} 520 730 0 0 {name=l122 lab=vss}
C {asap7/wire_load.sym} 780 700 0 0 {name=Cw_m5}
C {lab_pin.sym} 780 670 0 0 {name=l123 lab=m5}
C {lab_pin.sym} 780 730 0 0 {name=l124 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_m6}
C {lab_pin.sym} 1040 670 0 0 {name=l125 lab=m6}
C {lab_pin.sym} 1040 730 0 0 {name=l126 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_m7}
C {lab_pin.sym} 1300 670 0 0 {name=l127 lab=m7}
C {lab_pin.sym} 1300 730 0 0 {name=l128 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_m8}
C {lab_pin.sym} 0 810 0 0 {name=l129 lab=m8}
C {lab_pin.sym} 0 870 0 0 {name=l130 lab=vss}
C {asap7/wire_load.sym} 260 840 0 0 {name=Cw_m9}
C {lab_pin.sym} 260 810 0 0 {name=l131 lab=m9}
C {lab_pin.sym} 260 870 0 0 {name=l132 lab=vss}
C {asap7/wire_load.sym} 520 840 0 0 {name=Cw_dac}
C {lab_pin.sym} 520 810 0 0 {name=l133 lab=dac}
C {lab_pin.sym} 520 870 0 0 {name=l134 lab=vss}
C {asap7/wire_load.sym} 780 840 0 0 {name=Cw_fixed}
C {lab_pin.sym} 780 810 0 0 {name=l135 lab=fixed}
C {lab_pin.sym} 780 870 0 0 {name=l136 lab=vss}
