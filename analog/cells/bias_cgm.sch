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
T {reference loop} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=32 why="reference device, about 1.2 uA a fin, where Vgs(N1)/R1 moves least with temperature; upper half of a stack of two, each half with its own offset"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=x}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet_lvt.sym} 260 0 0 0 {name=N18 l=21n nfin=32 why="lower half of the reference stack"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=x}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/res.sym} 520 0 0 0 {name=R1 value=7.5k why="reference current Vgs(N1)/R1, about 40 uA at tt, so R2 can be low and the reference level settles fast"}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
C {asap7/nfet_lvt.sym} 780 0 0 0 {name=N2 l=21n nfin=1024 why="follower, wide so its Vgs stays small and N4 keeps 0.13 V at ss -40 C"}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ibias_p}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=d}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
C {asap7/res.sym} 1040 0 0 0 {name=R2 value=2.875k why="reference drop, about 0.115 V; carries exactly the current of R1, with no mirror between them"}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=ibias_p}
C {asap7/cap.sym} 1300 0 0 0 {name=C1 value=20f why="dominant pole of the reference loop"}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
C {asap7/cap.sym} 0 140 0 0 {name=C2 value=25f why="holds the reference level on vdd above the loop's bandwidth; 72 ps with R2"}
C {lab_pin.sym} 0 110 0 0 {name=l19 lab=ibias_p}
C {lab_pin.sym} 0 170 0 0 {name=l20 lab=vdd}
T {feed of the reference device} 240 80 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N3 l=21n nfin=128 why="mirror diode, wide so its Vsg stays low and N16 keeps headroom"}
C {lab_pin.sym} 280 110 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 240 140 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 280 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 140 0 0 {name=l24 lab=vdd}
C {asap7/pfet_lvt.sym} 520 140 0 0 {name=N4 l=21n nfin=256 why="feeds N1 with about the reference current; a stack of two, so N1's current and Vgs follow vdd less"}
C {lab_pin.sym} 540 110 0 0 {name=l25 lab=d}
C {lab_pin.sym} 500 140 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 540 170 0 0 {name=l27 lab=p4}
C {lab_pin.sym} 540 140 0 0 {name=l28 lab=vdd}
C {asap7/pfet_lvt.sym} 780 140 0 0 {name=N15 l=21n nfin=256 why="upper half of the stack"}
C {lab_pin.sym} 800 110 0 0 {name=l29 lab=p4}
C {lab_pin.sym} 760 140 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 800 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 800 140 0 0 {name=l32 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N16 l=21n nfin=1024 why="copy of the follower N2, so the mirror carries about the reference current (loop gain near 0.1)"}
C {lab_pin.sym} 1060 110 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 1020 140 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1060 170 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 1060 140 0 0 {name=l36 lab=vss}
C {asap7/res.sym} 1300 140 0 0 {name=R4 value=7.5k why="as R1"}
C {lab_pin.sym} 1300 110 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 1300 170 0 0 {name=l38 lab=vss}
T {NMOS bias line} -20 220 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 0 280 0 0 {name=N5 l=21n nfin=8 why="copy of N25, about 10 uA into the NMOS diode at tt, rising with absolute temperature"}
C {lab_pin.sym} 20 250 0 0 {name=l39 lab=ibias_n}
C {lab_pin.sym} -20 280 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 20 310 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 20 280 0 0 {name=l42 lab=vdd}
C {asap7/res.sym} 260 280 0 0 {name=R9 value=3k why="as R8"}
C {lab_pin.sym} 260 250 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 260 310 0 0 {name=l110 lab=q1}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N6 l=21n nfin=8 why="upper half of the diode stack, copied by the tail and the second-stage sink in fine_dac"}
C {lab_pin.sym} 540 250 0 0 {name=l47 lab=ibias_n}
C {lab_pin.sym} 500 280 0 0 {name=l48 lab=ibias_n}
C {lab_pin.sym} 540 310 0 0 {name=l49 lab=n6}
C {lab_pin.sym} 540 280 0 0 {name=l50 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N7 l=21n nfin=8 why="lower half of the diode stack"}
C {lab_pin.sym} 800 250 0 0 {name=l51 lab=n6}
C {lab_pin.sym} 760 280 0 0 {name=l52 lab=ibias_n}
C {lab_pin.sym} 800 310 0 0 {name=l53 lab=n7}
C {lab_pin.sym} 800 280 0 0 {name=l54 lab=vss}
C {asap7/res.sym} 1040 280 0 0 {name=R3 value=5k why="degeneration, 0.1 V at 20 uA"}
C {lab_pin.sym} 1040 250 0 0 {name=l55 lab=n7}
C {lab_pin.sym} 1040 310 0 0 {name=l56 lab=vss}
T {start-up} 1280 220 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 280 0 0 {name=N8 l=21n nfin=32 why="pulls s low once the reference runs, with several times the pull-up current at ss -40 C"}
C {lab_pin.sym} 1320 250 0 0 {name=l57 lab=s}
C {lab_pin.sym} 1280 280 0 0 {name=l58 lab=x}
C {lab_pin.sym} 1320 310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 280 0 0 {name=l60 lab=vss}
C {asap7/res.sym} 0 420 0 0 {name=R5 value=50k why="pull-up from en, so a disabled cell draws nothing here; low enough to start the reference within about 0.3 ns"}
C {lab_pin.sym} 0 390 0 0 {name=l61 lab=en}
C {lab_pin.sym} 0 450 0 0 {name=l62 lab=s}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N9 l=21n nfin=4 why="lifts N2's gate while the loop sits at zero current"}
C {lab_pin.sym} 280 390 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 240 420 0 0 {name=l64 lab=s}
C {lab_pin.sym} 280 450 0 0 {name=l65 lab=d}
C {lab_pin.sym} 280 420 0 0 {name=l66 lab=vss}
T {enable} 500 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N10 l=21n nfin=1 why="logic level, minimum size"}
C {lab_pin.sym} 540 390 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 500 420 0 0 {name=l68 lab=en}
C {lab_pin.sym} 540 450 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l70 lab=vss}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N11 l=21n nfin=1 why="logic level, minimum size"}
C {lab_pin.sym} 800 390 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 760 420 0 0 {name=l72 lab=en}
C {lab_pin.sym} 800 450 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l74 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 420 0 0 {name=N12 l=21n nfin=1 why="holds the mirror line at vdd while disabled"}
C {lab_pin.sym} 1060 390 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 1020 420 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1060 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 420 0 0 {name=l78 lab=vdd}
C {asap7/nfet_lvt.sym} 1300 420 0 0 {name=N13 l=21n nfin=1 why="holds N2 off while disabled"}
C {lab_pin.sym} 1320 390 0 0 {name=l79 lab=d}
C {lab_pin.sym} 1280 420 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 1320 450 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l82 lab=vss}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N14 l=21n nfin=2 why="holds the NMOS line at vss while disabled"}
C {lab_pin.sym} 20 530 0 0 {name=l83 lab=ibias_n}
C {lab_pin.sym} -20 560 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 20 590 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l86 lab=vss}
C {asap7/wire_load.sym} 260 560 0 0 {name=Cw_n1}
C {lab_pin.sym} 260 530 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 260 590 0 0 {name=l88 lab=vss}
C {asap7/wire_load.sym} 520 560 0 0 {name=Cw_x}
C {lab_pin.sym} 520 530 0 0 {name=l89 lab=x}
C {lab_pin.sym} 520 590 0 0 {name=l90 lab=vss}
C {asap7/wire_load.sym} 780 560 0 0 {name=Cw_d}
C {lab_pin.sym} 780 530 0 0 {name=l91 lab=d}
C {lab_pin.sym} 780 590 0 0 {name=l92 lab=vss}
C {asap7/wire_load.sym} 1040 560 0 0 {name=Cw_pb}
C {lab_pin.sym} 1040 530 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 1040 590 0 0 {name=l94 lab=vss}
C {asap7/wire_load.sym} 1300 560 0 0 {name=Cw_p4}
C {lab_pin.sym} 1300 530 0 0 {name=l95 lab=p4}
C {lab_pin.sym} 1300 590 0 0 {name=l96 lab=vss}
C {asap7/wire_load.sym} 0 700 0 0 {name=Cw_xb}
C {lab_pin.sym} 0 670 0 0 {name=l97 lab=xb}
C {lab_pin.sym} 0 730 0 0 {name=l98 lab=vss}
C {asap7/wire_load.sym} 260 700 0 0 {name=Cw_q1}
C {lab_pin.sym} 260 670 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 260 730 0 0 {name=l100 lab=vss}
C {asap7/wire_load.sym} 520 700 0 0 {name=Cw_n6}
C {lab_pin.sym} 520 670 0 0 {name=l101 lab=n6}
C {lab_pin.sym} 520 730 0 0 {name=l102 lab=vss}
C {asap7/wire_load.sym} 780 700 0 0 {name=Cw_n7}
C {lab_pin.sym} 780 670 0 0 {name=l103 lab=n7}
C {lab_pin.sym} 780 730 0 0 {name=l104 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_s}
C {lab_pin.sym} 1040 670 0 0 {name=l105 lab=s}
C {lab_pin.sym} 1040 730 0 0 {name=l106 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_enb}
C {lab_pin.sym} 1300 670 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 1300 730 0 0 {name=l108 lab=vss}
T {constant-gm core} -20 820 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 880 0 0 {name=N20 l=21n nfin=8 why="core diode, a stack of four at about 0.3 uA a fin, in weak inversion like the amplifier's inputs"}
C {lab_pin.sym} 20 850 0 0 {name=l111 lab=ng}
C {lab_pin.sym} -20 880 0 0 {name=l112 lab=ng}
C {lab_pin.sym} 20 910 0 0 {name=l113 lab=m1}
C {lab_pin.sym} 20 880 0 0 {name=l114 lab=vss}
C {asap7/nfet_lvt.sym} 260 880 0 0 {name=N21 l=21n nfin=8 why="as N20"}
C {lab_pin.sym} 280 850 0 0 {name=l115 lab=m1}
C {lab_pin.sym} 240 880 0 0 {name=l116 lab=ng}
C {lab_pin.sym} 280 910 0 0 {name=l117 lab=m3}
C {lab_pin.sym} 280 880 0 0 {name=l118 lab=vss}
C {asap7/nfet_lvt.sym} 520 880 0 0 {name=N30 l=21n nfin=8 why="as N20"}
C {lab_pin.sym} 540 850 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 500 880 0 0 {name=l120 lab=ng}
C {lab_pin.sym} 540 910 0 0 {name=l121 lab=m4}
C {lab_pin.sym} 540 880 0 0 {name=l122 lab=vss}
C {asap7/nfet_lvt.sym} 780 880 0 0 {name=N31 l=21n nfin=8 why="as N20"}
C {lab_pin.sym} 800 850 0 0 {name=l123 lab=m4}
C {lab_pin.sym} 760 880 0 0 {name=l124 lab=ng}
C {lab_pin.sym} 800 910 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=l126 lab=vss}
C {asap7/nfet_lvt.sym} 1040 880 0 0 {name=N22 l=21n nfin=128 why="wide side, 32 times N20 in W/L, so R6 carries at least 0.11 V at -40 C"}
C {lab_pin.sym} 1060 850 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 1020 880 0 0 {name=l128 lab=ng}
C {lab_pin.sym} 1060 910 0 0 {name=l129 lab=m2}
C {lab_pin.sym} 1060 880 0 0 {name=l130 lab=vss}
C {asap7/nfet_lvt.sym} 1300 880 0 0 {name=N23 l=21n nfin=128 why="as N22"}
C {lab_pin.sym} 1320 850 0 0 {name=l131 lab=m2}
C {lab_pin.sym} 1280 880 0 0 {name=l132 lab=ng}
C {lab_pin.sym} 1320 910 0 0 {name=l133 lab=r6}
C {lab_pin.sym} 1320 880 0 0 {name=l134 lab=vss}
C {asap7/res.sym} 0 1020 0 0 {name=R6 value=14k why="sets gm of N20 to about 1/R6 and the core current to about 10 uA at tt"}
C {lab_pin.sym} 0 990 0 0 {name=l135 lab=r6}
C {lab_pin.sym} 0 1050 0 0 {name=l136 lab=vss}
C {asap7/pfet_lvt.sym} 260 1020 0 0 {name=N24 l=21n nfin=8 why="core mirror, about 1.2 uA a fin at tt"}
C {lab_pin.sym} 280 990 0 0 {name=l137 lab=ng}
C {lab_pin.sym} 240 1020 0 0 {name=l138 lab=pg}
C {lab_pin.sym} 280 1050 0 0 {name=l139 lab=k1}
C {lab_pin.sym} 280 1020 0 0 {name=l140 lab=vdd}
C {asap7/res.sym} 520 1020 0 0 {name=R7 value=3k why="degeneration of N24"}
C {lab_pin.sym} 520 990 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 520 1050 0 0 {name=l142 lab=k1}
C {asap7/pfet_lvt.sym} 780 1020 0 0 {name=N25 l=21n nfin=8 why="core mirror diode, as N24"}
C {lab_pin.sym} 800 990 0 0 {name=l143 lab=pg}
C {lab_pin.sym} 760 1020 0 0 {name=l144 lab=pg}
C {lab_pin.sym} 800 1050 0 0 {name=l145 lab=k2}
C {lab_pin.sym} 800 1020 0 0 {name=l146 lab=vdd}
C {asap7/res.sym} 1040 1020 0 0 {name=R8 value=3k why="degeneration of N25"}
C {lab_pin.sym} 1040 990 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1040 1050 0 0 {name=l148 lab=k2}
C {asap7/pfet_lvt.sym} 1300 1020 0 0 {name=N26 l=21n nfin=1 why="holds the core's PMOS line at vdd while disabled"}
C {lab_pin.sym} 1320 990 0 0 {name=l149 lab=pg}
C {lab_pin.sym} 1280 1020 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1320 1050 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1320 1020 0 0 {name=l152 lab=vdd}
C {asap7/nfet_lvt.sym} 0 1160 0 0 {name=N27 l=21n nfin=1 why="holds the core's NMOS line at vss while disabled"}
C {lab_pin.sym} 20 1130 0 0 {name=l153 lab=ng}
C {lab_pin.sym} -20 1160 0 0 {name=l154 lab=enb}
C {lab_pin.sym} 20 1190 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l156 lab=vss}
C {asap7/res.sym} 260 1160 0 0 {name=R10 value=200k why="start-up pull-up from en, so a disabled cell draws nothing here"}
C {lab_pin.sym} 260 1130 0 0 {name=l157 lab=en}
C {lab_pin.sym} 260 1190 0 0 {name=l158 lab=st}
C {asap7/nfet_lvt.sym} 520 1160 0 0 {name=N28 l=21n nfin=4 why="pulls st low once the core runs"}
C {lab_pin.sym} 540 1130 0 0 {name=l159 lab=st}
C {lab_pin.sym} 500 1160 0 0 {name=l160 lab=ng}
C {lab_pin.sym} 540 1190 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 540 1160 0 0 {name=l162 lab=vss}
C {asap7/nfet_lvt.sym} 780 1160 0 0 {name=N29 l=21n nfin=1 why="draws the core's PMOS line low while the core sits at zero current"}
C {lab_pin.sym} 800 1130 0 0 {name=l163 lab=pg}
C {lab_pin.sym} 760 1160 0 0 {name=l164 lab=st}
C {lab_pin.sym} 800 1190 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 800 1160 0 0 {name=l166 lab=vss}
C {asap7/wire_load.sym} 0 1300 0 0 {name=Cw_ng}
C {lab_pin.sym} 0 1270 0 0 {name=l167 lab=ng}
C {lab_pin.sym} 0 1330 0 0 {name=l168 lab=vss}
C {asap7/wire_load.sym} 260 1300 0 0 {name=Cw_pg}
C {lab_pin.sym} 260 1270 0 0 {name=l169 lab=pg}
C {lab_pin.sym} 260 1330 0 0 {name=l170 lab=vss}
C {asap7/wire_load.sym} 520 1300 0 0 {name=Cw_m1}
C {lab_pin.sym} 520 1270 0 0 {name=l171 lab=m1}
C {lab_pin.sym} 520 1330 0 0 {name=l172 lab=vss}
C {asap7/wire_load.sym} 780 1300 0 0 {name=Cw_m3}
C {lab_pin.sym} 780 1270 0 0 {name=l173 lab=m3}
C {lab_pin.sym} 780 1330 0 0 {name=l174 lab=vss}
C {asap7/wire_load.sym} 1040 1300 0 0 {name=Cw_m4}
C {lab_pin.sym} 1040 1270 0 0 {name=l175 lab=m4}
C {lab_pin.sym} 1040 1330 0 0 {name=l176 lab=vss}
C {asap7/wire_load.sym} 1300 1300 0 0 {name=Cw_m2}
C {lab_pin.sym} 1300 1270 0 0 {name=l177 lab=m2}
C {lab_pin.sym} 1300 1330 0 0 {name=l178 lab=vss}
C {asap7/wire_load.sym} 0 1440 0 0 {name=Cw_r6}
C {lab_pin.sym} 0 1410 0 0 {name=l179 lab=r6}
C {lab_pin.sym} 0 1470 0 0 {name=l180 lab=vss}
C {asap7/wire_load.sym} 260 1440 0 0 {name=Cw_k1}
C {lab_pin.sym} 260 1410 0 0 {name=l181 lab=k1}
C {lab_pin.sym} 260 1470 0 0 {name=l182 lab=vss}
C {asap7/wire_load.sym} 520 1440 0 0 {name=Cw_k2}
C {lab_pin.sym} 520 1410 0 0 {name=l183 lab=k2}
C {lab_pin.sym} 520 1470 0 0 {name=l184 lab=vss}
C {asap7/wire_load.sym} 780 1440 0 0 {name=Cw_st}
C {lab_pin.sym} 780 1410 0 0 {name=l185 lab=st}
C {lab_pin.sym} 780 1470 0 0 {name=l186 lab=vss}
