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
T {supply switch and fixed share} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=560 why="about 15 Ohm fully on, 20 mV drop at the largest rail current (ff -40 C); opens with osc_en low"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=feed}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/cap.sym} 260 0 0 0 {name=C1 value=200f why="holds the feed node through fine-code steps; without it ngspice stopped on the supply-switch gate line with timestep too small (ff -40 C)"}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
C {asap7/res.sym} 520 0 0 0 {name=R1 value=0.4k why="fixed share of rail1, about 0.5 mA at tt from the 0.2 V above the rail; no device offset in the path"}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=feed}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=rail1}
C {asap7/res.sym} 780 0 0 0 {name=R2 value=0.32k why="20% below R1, since rail2 also feeds neg_res"}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=feed}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=rail2}
T {bit 0} 1020 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N2 l=21n nfin=1 why="inverts the code bit, since the PMOS switch closes on a low gate"}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=g0}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=f0}
C {lab_pin.sym} 1060 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vss}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N3 l=21n nfin=1 why="as N2"}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=f0}
C {lab_pin.sym} 1320 30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=vdd}
C {asap7/pfet_lvt.sym} 0 140 0 0 {name=N4 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 20 110 0 0 {name=l19 lab=s0}
C {lab_pin.sym} -20 140 0 0 {name=l20 lab=g0}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=feed}
C {lab_pin.sym} 20 140 0 0 {name=l22 lab=vdd}
C {asap7/res.sym} 260 140 0 0 {name=R3 value=930.93k why="LSB, 1023 times the full-scale 0.91 kOhm: at most 0.02% of f at fine 0"}
C {lab_pin.sym} 260 110 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 260 170 0 0 {name=l24 lab=rail1}
C {asap7/res.sym} 520 140 0 0 {name=R4 value=930.93k why="as R3, so both rails move together"}
C {lab_pin.sym} 520 110 0 0 {name=l25 lab=s0}
C {lab_pin.sym} 520 170 0 0 {name=l26 lab=rail2}
T {bit 1} 760 80 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N5 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 800 110 0 0 {name=l27 lab=g1}
C {lab_pin.sym} 760 140 0 0 {name=l28 lab=f1}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 800 140 0 0 {name=l30 lab=vss}
C {asap7/pfet_lvt.sym} 1040 140 0 0 {name=N6 l=21n nfin=1 why="as N5"}
C {lab_pin.sym} 1060 110 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 1020 140 0 0 {name=l32 lab=f1}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1060 140 0 0 {name=l34 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 140 0 0 {name=N7 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 1320 110 0 0 {name=l35 lab=s1}
C {lab_pin.sym} 1280 140 0 0 {name=l36 lab=g1}
C {lab_pin.sym} 1320 170 0 0 {name=l37 lab=feed}
C {lab_pin.sym} 1320 140 0 0 {name=l38 lab=vdd}
C {asap7/res.sym} 0 280 0 0 {name=R5 value=465.47k why="2 LSB"}
C {lab_pin.sym} 0 250 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 0 310 0 0 {name=l40 lab=rail1}
C {asap7/res.sym} 260 280 0 0 {name=R6 value=465.47k why="as R5"}
C {lab_pin.sym} 260 250 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 260 310 0 0 {name=l42 lab=rail2}
T {bit 2} 500 220 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N8 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 540 250 0 0 {name=l43 lab=g2}
C {lab_pin.sym} 500 280 0 0 {name=l44 lab=f2}
C {lab_pin.sym} 540 310 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l46 lab=vss}
C {asap7/pfet_lvt.sym} 780 280 0 0 {name=N9 l=21n nfin=1 why="as N8"}
C {lab_pin.sym} 800 250 0 0 {name=l47 lab=g2}
C {lab_pin.sym} 760 280 0 0 {name=l48 lab=f2}
C {lab_pin.sym} 800 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 800 280 0 0 {name=l50 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 280 0 0 {name=N10 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 1060 250 0 0 {name=l51 lab=s2}
C {lab_pin.sym} 1020 280 0 0 {name=l52 lab=g2}
C {lab_pin.sym} 1060 310 0 0 {name=l53 lab=feed}
C {lab_pin.sym} 1060 280 0 0 {name=l54 lab=vdd}
C {asap7/res.sym} 1300 280 0 0 {name=R7 value=232.73k why="4 LSB"}
C {lab_pin.sym} 1300 250 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 1300 310 0 0 {name=l56 lab=rail1}
C {asap7/res.sym} 0 420 0 0 {name=R8 value=232.73k why="as R7"}
C {lab_pin.sym} 0 390 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 0 450 0 0 {name=l58 lab=rail2}
T {bit 3} 240 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N11 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 280 390 0 0 {name=l59 lab=g3}
C {lab_pin.sym} 240 420 0 0 {name=l60 lab=f3}
C {lab_pin.sym} 280 450 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l62 lab=vss}
C {asap7/pfet_lvt.sym} 520 420 0 0 {name=N12 l=21n nfin=1 why="as N11"}
C {lab_pin.sym} 540 390 0 0 {name=l63 lab=g3}
C {lab_pin.sym} 500 420 0 0 {name=l64 lab=f3}
C {lab_pin.sym} 540 450 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l66 lab=vdd}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N13 l=21n nfin=3 why="scaled with the bit: about 2.8 kOhm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 800 390 0 0 {name=l67 lab=s3}
C {lab_pin.sym} 760 420 0 0 {name=l68 lab=g3}
C {lab_pin.sym} 800 450 0 0 {name=l69 lab=feed}
C {lab_pin.sym} 800 420 0 0 {name=l70 lab=vdd}
C {asap7/res.sym} 1040 420 0 0 {name=R9 value=116.37k why="8 LSB"}
C {lab_pin.sym} 1040 390 0 0 {name=l71 lab=s3}
C {lab_pin.sym} 1040 450 0 0 {name=l72 lab=rail1}
C {asap7/res.sym} 1300 420 0 0 {name=R10 value=116.37k why="as R9"}
C {lab_pin.sym} 1300 390 0 0 {name=l73 lab=s3}
C {lab_pin.sym} 1300 450 0 0 {name=l74 lab=rail2}
T {bit 4} -20 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N14 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 20 530 0 0 {name=l75 lab=g4}
C {lab_pin.sym} -20 560 0 0 {name=l76 lab=f4}
C {lab_pin.sym} 20 590 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l78 lab=vss}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N15 l=21n nfin=1 why="as N14"}
C {lab_pin.sym} 280 530 0 0 {name=l79 lab=g4}
C {lab_pin.sym} 240 560 0 0 {name=l80 lab=f4}
C {lab_pin.sym} 280 590 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 280 560 0 0 {name=l82 lab=vdd}
C {asap7/pfet_lvt.sym} 520 560 0 0 {name=N16 l=21n nfin=6 why="scaled with the bit: about 1.4 kOhm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 540 530 0 0 {name=l83 lab=s4}
C {lab_pin.sym} 500 560 0 0 {name=l84 lab=g4}
C {lab_pin.sym} 540 590 0 0 {name=l85 lab=feed}
C {lab_pin.sym} 540 560 0 0 {name=l86 lab=vdd}
C {asap7/res.sym} 780 560 0 0 {name=R11 value=58.183k why="16 LSB"}
C {lab_pin.sym} 780 530 0 0 {name=l87 lab=s4}
C {lab_pin.sym} 780 590 0 0 {name=l88 lab=rail1}
C {asap7/res.sym} 1040 560 0 0 {name=R12 value=58.183k why="as R11"}
C {lab_pin.sym} 1040 530 0 0 {name=l89 lab=s4}
C {lab_pin.sym} 1040 590 0 0 {name=l90 lab=rail2}
T {bit 5} 1280 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 560 0 0 {name=N17 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 1320 530 0 0 {name=l91 lab=g5}
C {lab_pin.sym} 1280 560 0 0 {name=l92 lab=f5}
C {lab_pin.sym} 1320 590 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1320 560 0 0 {name=l94 lab=vss}
C {asap7/pfet_lvt.sym} 0 700 0 0 {name=N18 l=21n nfin=1 why="as N17"}
C {lab_pin.sym} 20 670 0 0 {name=l95 lab=g5}
C {lab_pin.sym} -20 700 0 0 {name=l96 lab=f5}
C {lab_pin.sym} 20 730 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l98 lab=vdd}
C {asap7/pfet_lvt.sym} 260 700 0 0 {name=N19 l=21n nfin=12 why="scaled with the bit: about 692 Ohm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 280 670 0 0 {name=l99 lab=s5}
C {lab_pin.sym} 240 700 0 0 {name=l100 lab=g5}
C {lab_pin.sym} 280 730 0 0 {name=l101 lab=feed}
C {lab_pin.sym} 280 700 0 0 {name=l102 lab=vdd}
C {asap7/res.sym} 520 700 0 0 {name=R13 value=29.092k why="32 LSB"}
C {lab_pin.sym} 520 670 0 0 {name=l103 lab=s5}
C {lab_pin.sym} 520 730 0 0 {name=l104 lab=rail1}
C {asap7/res.sym} 780 700 0 0 {name=R14 value=29.092k why="as R13"}
C {lab_pin.sym} 780 670 0 0 {name=l105 lab=s5}
C {lab_pin.sym} 780 730 0 0 {name=l106 lab=rail2}
T {bit 6} 1020 640 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 700 0 0 {name=N20 l=21n nfin=1 why="as the bit 0 inverter"}
C {lab_pin.sym} 1060 670 0 0 {name=l107 lab=g6}
C {lab_pin.sym} 1020 700 0 0 {name=l108 lab=f6}
C {lab_pin.sym} 1060 730 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l110 lab=vss}
C {asap7/pfet_lvt.sym} 1300 700 0 0 {name=N21 l=21n nfin=1 why="as N20"}
C {lab_pin.sym} 1320 670 0 0 {name=l111 lab=g6}
C {lab_pin.sym} 1280 700 0 0 {name=l112 lab=f6}
C {lab_pin.sym} 1320 730 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1320 700 0 0 {name=l114 lab=vdd}
C {asap7/pfet_lvt.sym} 0 840 0 0 {name=N22 l=21n nfin=23 why="scaled with the bit: about 361 Ohm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 20 810 0 0 {name=l115 lab=s6}
C {lab_pin.sym} -20 840 0 0 {name=l116 lab=g6}
C {lab_pin.sym} 20 870 0 0 {name=l117 lab=feed}
C {lab_pin.sym} 20 840 0 0 {name=l118 lab=vdd}
C {asap7/res.sym} 260 840 0 0 {name=R15 value=14.546k why="64 LSB"}
C {lab_pin.sym} 260 810 0 0 {name=l119 lab=s6}
C {lab_pin.sym} 260 870 0 0 {name=l120 lab=rail1}
C {asap7/res.sym} 520 840 0 0 {name=R16 value=14.546k why="as R15"}
C {lab_pin.sym} 520 810 0 0 {name=l121 lab=s6}
C {lab_pin.sym} 520 870 0 0 {name=l122 lab=rail2}
T {bit 7} 760 780 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 780 840 0 0 {name=N23 l=21n nfin=2 why="drives the 46-fin switch gate within about 0.1 ns"}
C {lab_pin.sym} 800 810 0 0 {name=l123 lab=g7}
C {lab_pin.sym} 760 840 0 0 {name=l124 lab=f7}
C {lab_pin.sym} 800 870 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 800 840 0 0 {name=l126 lab=vss}
C {asap7/pfet_lvt.sym} 1040 840 0 0 {name=N24 l=21n nfin=2 why="as N23"}
C {lab_pin.sym} 1060 810 0 0 {name=l127 lab=g7}
C {lab_pin.sym} 1020 840 0 0 {name=l128 lab=f7}
C {lab_pin.sym} 1060 870 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1060 840 0 0 {name=l130 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 840 0 0 {name=N25 l=21n nfin=46 why="scaled with the bit: about 180 Ohm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 1320 810 0 0 {name=l131 lab=s7}
C {lab_pin.sym} 1280 840 0 0 {name=l132 lab=g7}
C {lab_pin.sym} 1320 870 0 0 {name=l133 lab=feed}
C {lab_pin.sym} 1320 840 0 0 {name=l134 lab=vdd}
C {asap7/res.sym} 0 980 0 0 {name=R17 value=7.2729k why="128 LSB"}
C {lab_pin.sym} 0 950 0 0 {name=l135 lab=s7}
C {lab_pin.sym} 0 1010 0 0 {name=l136 lab=rail1}
C {asap7/res.sym} 260 980 0 0 {name=R18 value=7.2729k why="as R17"}
C {lab_pin.sym} 260 950 0 0 {name=l137 lab=s7}
C {lab_pin.sym} 260 1010 0 0 {name=l138 lab=rail2}
T {bit 8} 500 920 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 980 0 0 {name=N26 l=21n nfin=4 why="drives the 92-fin switch gate within about 0.1 ns"}
C {lab_pin.sym} 540 950 0 0 {name=l139 lab=g8}
C {lab_pin.sym} 500 980 0 0 {name=l140 lab=f8}
C {lab_pin.sym} 540 1010 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 540 980 0 0 {name=l142 lab=vss}
C {asap7/pfet_lvt.sym} 780 980 0 0 {name=N27 l=21n nfin=4 why="as N26"}
C {lab_pin.sym} 800 950 0 0 {name=l143 lab=g8}
C {lab_pin.sym} 760 980 0 0 {name=l144 lab=f8}
C {lab_pin.sym} 800 1010 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 800 980 0 0 {name=l146 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 980 0 0 {name=N28 l=21n nfin=92 why="scaled with the bit: about 90 Ohm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 1060 950 0 0 {name=l147 lab=s8}
C {lab_pin.sym} 1020 980 0 0 {name=l148 lab=g8}
C {lab_pin.sym} 1060 1010 0 0 {name=l149 lab=feed}
C {lab_pin.sym} 1060 980 0 0 {name=l150 lab=vdd}
C {asap7/res.sym} 1300 980 0 0 {name=R19 value=3.6364k why="256 LSB"}
C {lab_pin.sym} 1300 950 0 0 {name=l151 lab=s8}
C {lab_pin.sym} 1300 1010 0 0 {name=l152 lab=rail1}
C {asap7/res.sym} 0 1120 0 0 {name=R20 value=3.6364k why="as R19"}
C {lab_pin.sym} 0 1090 0 0 {name=l153 lab=s8}
C {lab_pin.sym} 0 1150 0 0 {name=l154 lab=rail2}
T {bit 9} 240 1060 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 1120 0 0 {name=N29 l=21n nfin=8 why="drives the 184-fin switch gate within about 0.1 ns"}
C {lab_pin.sym} 280 1090 0 0 {name=l155 lab=g9}
C {lab_pin.sym} 240 1120 0 0 {name=l156 lab=f9}
C {lab_pin.sym} 280 1150 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l158 lab=vss}
C {asap7/pfet_lvt.sym} 520 1120 0 0 {name=N30 l=21n nfin=8 why="as N29"}
C {lab_pin.sym} 540 1090 0 0 {name=l159 lab=g9}
C {lab_pin.sym} 500 1120 0 0 {name=l160 lab=f9}
C {lab_pin.sym} 540 1150 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l162 lab=vdd}
C {asap7/pfet_lvt.sym} 780 1120 0 0 {name=N31 l=21n nfin=184 why="scaled with the bit: about 45 Ohm, 5% of the bit's resistance, strongly on, so a 10 mV offset moves the bit current by about 0.1%"}
C {lab_pin.sym} 800 1090 0 0 {name=l163 lab=s9}
C {lab_pin.sym} 760 1120 0 0 {name=l164 lab=g9}
C {lab_pin.sym} 800 1150 0 0 {name=l165 lab=feed}
C {lab_pin.sym} 800 1120 0 0 {name=l166 lab=vdd}
C {asap7/res.sym} 1040 1120 0 0 {name=R21 value=1.8182k why="512 LSB"}
C {lab_pin.sym} 1040 1090 0 0 {name=l167 lab=s9}
C {lab_pin.sym} 1040 1150 0 0 {name=l168 lab=rail1}
C {asap7/res.sym} 1300 1120 0 0 {name=R22 value=1.8182k why="as R21"}
C {lab_pin.sym} 1300 1090 0 0 {name=l169 lab=s9}
C {lab_pin.sym} 1300 1150 0 0 {name=l170 lab=rail2}
C {asap7/wire_load.sym} 0 1260 0 0 {name=Cw_feed}
C {lab_pin.sym} 0 1230 0 0 {name=l171 lab=feed}
C {lab_pin.sym} 0 1290 0 0 {name=l172 lab=vss}
C {asap7/wire_load.sym} 260 1260 0 0 {name=Cw_g0}
C {lab_pin.sym} 260 1230 0 0 {name=l173 lab=g0}
C {lab_pin.sym} 260 1290 0 0 {name=l174 lab=vss}
C {asap7/wire_load.sym} 520 1260 0 0 {name=Cw_s0}
C {lab_pin.sym} 520 1230 0 0 {name=l175 lab=s0}
C {lab_pin.sym} 520 1290 0 0 {name=l176 lab=vss}
C {asap7/wire_load.sym} 780 1260 0 0 {name=Cw_g1}
C {lab_pin.sym} 780 1230 0 0 {name=l177 lab=g1}
C {lab_pin.sym} 780 1290 0 0 {name=l178 lab=vss}
C {asap7/wire_load.sym} 1040 1260 0 0 {name=Cw_s1}
C {lab_pin.sym} 1040 1230 0 0 {name=l179 lab=s1}
C {lab_pin.sym} 1040 1290 0 0 {name=l180 lab=vss}
C {asap7/wire_load.sym} 1300 1260 0 0 {name=Cw_g2}
C {lab_pin.sym} 1300 1230 0 0 {name=l181 lab=g2}
C {lab_pin.sym} 1300 1290 0 0 {name=l182 lab=vss}
C {asap7/wire_load.sym} 0 1400 0 0 {name=Cw_s2}
C {lab_pin.sym} 0 1370 0 0 {name=l183 lab=s2}
C {lab_pin.sym} 0 1430 0 0 {name=l184 lab=vss}
C {asap7/wire_load.sym} 260 1400 0 0 {name=Cw_g3}
C {lab_pin.sym} 260 1370 0 0 {name=l185 lab=g3}
C {lab_pin.sym} 260 1430 0 0 {name=l186 lab=vss}
C {asap7/wire_load.sym} 520 1400 0 0 {name=Cw_s3}
C {lab_pin.sym} 520 1370 0 0 {name=l187 lab=s3}
C {lab_pin.sym} 520 1430 0 0 {name=l188 lab=vss}
C {asap7/wire_load.sym} 780 1400 0 0 {name=Cw_g4}
C {lab_pin.sym} 780 1370 0 0 {name=l189 lab=g4}
C {lab_pin.sym} 780 1430 0 0 {name=l190 lab=vss}
C {asap7/wire_load.sym} 1040 1400 0 0 {name=Cw_s4}
C {lab_pin.sym} 1040 1370 0 0 {name=l191 lab=s4}
C {lab_pin.sym} 1040 1430 0 0 {name=l192 lab=vss}
C {asap7/wire_load.sym} 1300 1400 0 0 {name=Cw_g5}
C {lab_pin.sym} 1300 1370 0 0 {name=l193 lab=g5}
C {lab_pin.sym} 1300 1430 0 0 {name=l194 lab=vss}
C {asap7/wire_load.sym} 0 1540 0 0 {name=Cw_s5}
C {lab_pin.sym} 0 1510 0 0 {name=l195 lab=s5}
C {lab_pin.sym} 0 1570 0 0 {name=l196 lab=vss}
C {asap7/wire_load.sym} 260 1540 0 0 {name=Cw_g6}
C {lab_pin.sym} 260 1510 0 0 {name=l197 lab=g6}
C {lab_pin.sym} 260 1570 0 0 {name=l198 lab=vss}
C {asap7/wire_load.sym} 520 1540 0 0 {name=Cw_s6}
C {lab_pin.sym} 520 1510 0 0 {name=l199 lab=s6}
C {lab_pin.sym} 520 1570 0 0 {name=l200 lab=vss}
C {asap7/wire_load.sym} 780 1540 0 0 {name=Cw_g7}
C {lab_pin.sym} 780 1510 0 0 {name=l201 lab=g7}
C {lab_pin.sym} 780 1570 0 0 {name=l202 lab=vss}
C {asap7/wire_load.sym} 1040 1540 0 0 {name=Cw_s7}
C {lab_pin.sym} 1040 1510 0 0 {name=l203 lab=s7}
C {lab_pin.sym} 1040 1570 0 0 {name=l204 lab=vss}
C {asap7/wire_load.sym} 1300 1540 0 0 {name=Cw_g8}
C {lab_pin.sym} 1300 1510 0 0 {name=l205 lab=g8}
C {lab_pin.sym} 1300 1570 0 0 {name=l206 lab=vss}
C {asap7/wire_load.sym} 0 1680 0 0 {name=Cw_s8}
C {lab_pin.sym} 0 1650 0 0 {name=l207 lab=s8}
C {lab_pin.sym} 0 1710 0 0 {name=l208 lab=vss}
C {asap7/wire_load.sym} 260 1680 0 0 {name=Cw_g9}
C {lab_pin.sym} 260 1650 0 0 {name=l209 lab=g9}
C {lab_pin.sym} 260 1710 0 0 {name=l210 lab=vss}
C {asap7/wire_load.sym} 520 1680 0 0 {name=Cw_s9}
C {lab_pin.sym} 520 1650 0 0 {name=l211 lab=s9}
C {lab_pin.sym} 520 1710 0 0 {name=l212 lab=vss}
