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
C {ipin.sym} -120 300 0 0 {name=p11 lab=en}
C {ipin.sym} -120 330 0 0 {name=p12 lab=ibias_n}
C {ipin.sym} -120 360 0 0 {name=p13 lab=ibias_p}
C {opin.sym} -120 390 0 0 {name=p14 lab=rail1}
C {ipin.sym} -120 420 0 0 {name=p15 lab=rail2}
C {iopin.sym} -120 450 0 0 {name=p16 lab=vdd}
C {iopin.sym} -120 480 0 0 {name=p17 lab=vss}
T {sense network and pass device} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 0 0 0 0 {name=R1 value=105 why="fixed share of the rail current, about 0.11 V across it"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N1 l=21n nfin=3200 why="pass device, wide so the loop keeps its gain with 30 mV from x to the rail (ss -40 C)"}
C {lab_pin.sym} 280 -30 0 0 {name=l3 lab=rail1}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=g}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vdd}
C {asap7/res.sym} 520 0 0 0 {name=R50 value=10 why="ties rail2 to rail1 within about 7 mV; two pass devices split the current unevenly between corners"}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=rail1}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=rail2}
C {asap7/cap.sym} 780 0 0 0 {name=C1 value=200f why="holds x against the rail's second-harmonic current"}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=vss}
T {error amplifier} 1020 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N2 l=21n nfin=256 why="input on x, a stack of 4: each device draws its own offset, so the pair's offset falls by about 2"}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=x}
C {lab_pin.sym} 1060 30 0 0 {name=l13 lab=ia1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vss}
C {asap7/nfet_lvt.sym} 1300 0 0 0 {name=N3 l=21n nfin=256 why="as N2"}
C {lab_pin.sym} 1320 -30 0 0 {name=l15 lab=ia1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=x}
C {lab_pin.sym} 1320 30 0 0 {name=l17 lab=ia2}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=vss}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N4 l=21n nfin=256 why="as N2"}
C {lab_pin.sym} 20 110 0 0 {name=l19 lab=ia2}
C {lab_pin.sym} -20 140 0 0 {name=l20 lab=x}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=ia3}
C {lab_pin.sym} 20 140 0 0 {name=l22 lab=vss}
C {asap7/nfet_lvt.sym} 260 140 0 0 {name=N5 l=21n nfin=256 why="as N2"}
C {lab_pin.sym} 280 110 0 0 {name=l23 lab=ia3}
C {lab_pin.sym} 240 140 0 0 {name=l24 lab=x}
C {lab_pin.sym} 280 170 0 0 {name=l25 lab=t}
C {lab_pin.sym} 280 140 0 0 {name=l26 lab=vss}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N6 l=21n nfin=256 why="input on the reference level, as the stack on x"}
C {lab_pin.sym} 540 110 0 0 {name=l27 lab=o}
C {lab_pin.sym} 500 140 0 0 {name=l28 lab=ibias_p}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=ib1}
C {lab_pin.sym} 540 140 0 0 {name=l30 lab=vss}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N7 l=21n nfin=256 why="as N6"}
C {lab_pin.sym} 800 110 0 0 {name=l31 lab=ib1}
C {lab_pin.sym} 760 140 0 0 {name=l32 lab=ibias_p}
C {lab_pin.sym} 800 170 0 0 {name=l33 lab=ib2}
C {lab_pin.sym} 800 140 0 0 {name=l34 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N8 l=21n nfin=256 why="as N6"}
C {lab_pin.sym} 1060 110 0 0 {name=l35 lab=ib2}
C {lab_pin.sym} 1020 140 0 0 {name=l36 lab=ibias_p}
C {lab_pin.sym} 1060 170 0 0 {name=l37 lab=ib3}
C {lab_pin.sym} 1060 140 0 0 {name=l38 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N9 l=21n nfin=256 why="as N6"}
C {lab_pin.sym} 1320 110 0 0 {name=l39 lab=ib3}
C {lab_pin.sym} 1280 140 0 0 {name=l40 lab=ibias_p}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=t}
C {lab_pin.sym} 1320 140 0 0 {name=l42 lab=vss}
C {asap7/pfet_lvt.sym} 0 280 0 0 {name=N10 l=21n nfin=128 why="load diode, lower half of a stack of two"}
C {lab_pin.sym} 20 250 0 0 {name=l43 lab=a}
C {lab_pin.sym} -20 280 0 0 {name=l44 lab=a}
C {lab_pin.sym} 20 310 0 0 {name=l45 lab=pa}
C {lab_pin.sym} 20 280 0 0 {name=l46 lab=vdd}
C {asap7/pfet_lvt.sym} 260 280 0 0 {name=N11 l=21n nfin=128 why="upper half; the stack halves the load's share of the offset"}
C {lab_pin.sym} 280 250 0 0 {name=l47 lab=pa}
C {lab_pin.sym} 240 280 0 0 {name=l48 lab=a}
C {lab_pin.sym} 280 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l50 lab=vdd}
C {asap7/pfet_lvt.sym} 520 280 0 0 {name=N12 l=21n nfin=128 why="load mirror, the first stage's output"}
C {lab_pin.sym} 540 250 0 0 {name=l51 lab=o}
C {lab_pin.sym} 500 280 0 0 {name=l52 lab=a}
C {lab_pin.sym} 540 310 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 540 280 0 0 {name=l54 lab=vdd}
C {asap7/pfet_lvt.sym} 780 280 0 0 {name=N13 l=21n nfin=128 why="upper half"}
C {lab_pin.sym} 800 250 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 760 280 0 0 {name=l56 lab=a}
C {lab_pin.sym} 800 310 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 800 280 0 0 {name=l58 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N14 l=21n nfin=16 why="tail, about 40 uA, for the first stage's gm"}
C {lab_pin.sym} 1060 250 0 0 {name=l59 lab=t}
C {lab_pin.sym} 1020 280 0 0 {name=l60 lab=ibias_n}
C {lab_pin.sym} 1060 310 0 0 {name=l61 lab=n8}
C {lab_pin.sym} 1060 280 0 0 {name=l62 lab=vss}
C {asap7/res.sym} 1300 280 0 0 {name=R2 value=1.25k why="degeneration, 50 mV, the most the pair's headroom allows at ss -40 C"}
C {lab_pin.sym} 1300 250 0 0 {name=l63 lab=n8}
C {lab_pin.sym} 1300 310 0 0 {name=l64 lab=vss}
C {asap7/pfet_lvt.sym} 0 420 0 0 {name=N15 l=21n nfin=512 why="second stage, four times the load for four times its current, so the amplifier has no systematic offset"}
C {lab_pin.sym} 20 390 0 0 {name=l65 lab=g}
C {lab_pin.sym} -20 420 0 0 {name=l66 lab=o}
C {lab_pin.sym} 20 450 0 0 {name=l67 lab=pc}
C {lab_pin.sym} 20 420 0 0 {name=l68 lab=vdd}
C {asap7/pfet_lvt.sym} 260 420 0 0 {name=N16 l=21n nfin=512 why="upper half"}
C {lab_pin.sym} 280 390 0 0 {name=l69 lab=pc}
C {lab_pin.sym} 240 420 0 0 {name=l70 lab=o}
C {lab_pin.sym} 280 450 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=l72 lab=vdd}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N17 l=21n nfin=32 why="second-stage sink, about 80 uA, so the pass device's gate slews fast and its pole stays above the loop's unity gain"}
C {lab_pin.sym} 540 390 0 0 {name=l73 lab=g}
C {lab_pin.sym} 500 420 0 0 {name=l74 lab=ibias_n}
C {lab_pin.sym} 540 450 0 0 {name=l75 lab=n10}
C {lab_pin.sym} 540 420 0 0 {name=l76 lab=vss}
C {asap7/res.sym} 780 420 0 0 {name=R3 value=625 why="as R2"}
C {lab_pin.sym} 780 390 0 0 {name=l77 lab=n10}
C {lab_pin.sym} 780 450 0 0 {name=l78 lab=vss}
C {asap7/cap.sym} 1040 420 0 0 {name=C2 value=35f why="Miller compensation"}
C {lab_pin.sym} 1040 390 0 0 {name=l79 lab=g}
C {lab_pin.sym} 1040 450 0 0 {name=l80 lab=o}
T {enable} 1280 360 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N18 l=21n nfin=4 why="opens the pass device while disabled"}
C {lab_pin.sym} 1320 390 0 0 {name=l81 lab=g}
C {lab_pin.sym} 1280 420 0 0 {name=l82 lab=en}
C {lab_pin.sym} 1320 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=l84 lab=vdd}
C {asap7/pfet_lvt.sym} 0 560 0 0 {name=N19 l=21n nfin=1 why="holds the second stage off while disabled"}
C {lab_pin.sym} 20 530 0 0 {name=l85 lab=o}
C {lab_pin.sym} -20 560 0 0 {name=l86 lab=en}
C {lab_pin.sym} 20 590 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l88 lab=vdd}
T {bit 0} 240 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 560 0 0 {name=N20 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 280 530 0 0 {name=l89 lab=g0}
C {lab_pin.sym} 240 560 0 0 {name=l90 lab=f0}
C {lab_pin.sym} 280 590 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 280 560 0 0 {name=l92 lab=vss}
C {asap7/pfet_lvt.sym} 520 560 0 0 {name=N21 l=21n nfin=1 why="as N20"}
C {lab_pin.sym} 540 530 0 0 {name=l93 lab=g0}
C {lab_pin.sym} 500 560 0 0 {name=l94 lab=f0}
C {lab_pin.sym} 540 590 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l96 lab=vdd}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N22 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 800 530 0 0 {name=l97 lab=s0}
C {lab_pin.sym} 760 560 0 0 {name=l98 lab=g0}
C {lab_pin.sym} 800 590 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l100 lab=vdd}
C {asap7/res.sym} 1040 560 0 0 {name=R4 value=519.7k why="1 LSB"}
C {lab_pin.sym} 1040 530 0 0 {name=l101 lab=s0}
C {lab_pin.sym} 1040 590 0 0 {name=l102 lab=x}
T {bit 1} 1280 500 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 560 0 0 {name=N23 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 1320 530 0 0 {name=l103 lab=g1}
C {lab_pin.sym} 1280 560 0 0 {name=l104 lab=f1}
C {lab_pin.sym} 1320 590 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1320 560 0 0 {name=l106 lab=vss}
C {asap7/pfet_lvt.sym} 0 700 0 0 {name=N24 l=21n nfin=1 why="as N23"}
C {lab_pin.sym} 20 670 0 0 {name=l107 lab=g1}
C {lab_pin.sym} -20 700 0 0 {name=l108 lab=f1}
C {lab_pin.sym} 20 730 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l110 lab=vdd}
C {asap7/pfet_lvt.sym} 260 700 0 0 {name=N25 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 280 670 0 0 {name=l111 lab=s1}
C {lab_pin.sym} 240 700 0 0 {name=l112 lab=g1}
C {lab_pin.sym} 280 730 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l114 lab=vdd}
C {asap7/res.sym} 520 700 0 0 {name=R5 value=259.8k why="2 LSB"}
C {lab_pin.sym} 520 670 0 0 {name=l115 lab=s1}
C {lab_pin.sym} 520 730 0 0 {name=l116 lab=x}
T {bit 2} 760 640 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 780 700 0 0 {name=N26 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 800 670 0 0 {name=l117 lab=g2}
C {lab_pin.sym} 760 700 0 0 {name=l118 lab=f2}
C {lab_pin.sym} 800 730 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 800 700 0 0 {name=l120 lab=vss}
C {asap7/pfet_lvt.sym} 1040 700 0 0 {name=N27 l=21n nfin=1 why="as N26"}
C {lab_pin.sym} 1060 670 0 0 {name=l121 lab=g2}
C {lab_pin.sym} 1020 700 0 0 {name=l122 lab=f2}
C {lab_pin.sym} 1060 730 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 700 0 0 {name=l124 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 700 0 0 {name=N28 l=21n nfin=1 why="far below the bit's resistance"}
C {lab_pin.sym} 1320 670 0 0 {name=l125 lab=s2}
C {lab_pin.sym} 1280 700 0 0 {name=l126 lab=g2}
C {lab_pin.sym} 1320 730 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1320 700 0 0 {name=l128 lab=vdd}
C {asap7/res.sym} 0 840 0 0 {name=R6 value=129.9k why="4 LSB"}
C {lab_pin.sym} 0 810 0 0 {name=l129 lab=s2}
C {lab_pin.sym} 0 870 0 0 {name=l130 lab=x}
T {bit 3} 240 780 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 840 0 0 {name=N29 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 280 810 0 0 {name=l131 lab=g3}
C {lab_pin.sym} 240 840 0 0 {name=l132 lab=f3}
C {lab_pin.sym} 280 870 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 280 840 0 0 {name=l134 lab=vss}
C {asap7/pfet_lvt.sym} 520 840 0 0 {name=N30 l=21n nfin=1 why="as N29"}
C {lab_pin.sym} 540 810 0 0 {name=l135 lab=g3}
C {lab_pin.sym} 500 840 0 0 {name=l136 lab=f3}
C {lab_pin.sym} 540 870 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l138 lab=vdd}
C {asap7/pfet_lvt.sym} 780 840 0 0 {name=N31 l=21n nfin=3 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 800 810 0 0 {name=l139 lab=s3}
C {lab_pin.sym} 760 840 0 0 {name=l140 lab=g3}
C {lab_pin.sym} 800 870 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 800 840 0 0 {name=l142 lab=vdd}
C {asap7/res.sym} 1040 840 0 0 {name=R7 value=64.96k why="8 LSB"}
C {lab_pin.sym} 1040 810 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 1040 870 0 0 {name=l144 lab=x}
T {bit 4} 1280 780 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 840 0 0 {name=N32 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 1320 810 0 0 {name=l145 lab=g4}
C {lab_pin.sym} 1280 840 0 0 {name=l146 lab=f4}
C {lab_pin.sym} 1320 870 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1320 840 0 0 {name=l148 lab=vss}
C {asap7/pfet_lvt.sym} 0 980 0 0 {name=N33 l=21n nfin=1 why="as N32"}
C {lab_pin.sym} 20 950 0 0 {name=l149 lab=g4}
C {lab_pin.sym} -20 980 0 0 {name=l150 lab=f4}
C {lab_pin.sym} 20 1010 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l152 lab=vdd}
C {asap7/pfet_lvt.sym} 260 980 0 0 {name=N34 l=21n nfin=5 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 280 950 0 0 {name=l153 lab=s4}
C {lab_pin.sym} 240 980 0 0 {name=l154 lab=g4}
C {lab_pin.sym} 280 1010 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 280 980 0 0 {name=l156 lab=vdd}
C {asap7/res.sym} 520 980 0 0 {name=R8 value=32.48k why="16 LSB"}
C {lab_pin.sym} 520 950 0 0 {name=l157 lab=s4}
C {lab_pin.sym} 520 1010 0 0 {name=l158 lab=x}
T {bit 5} 760 920 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 780 980 0 0 {name=N35 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 800 950 0 0 {name=l159 lab=g5}
C {lab_pin.sym} 760 980 0 0 {name=l160 lab=f5}
C {lab_pin.sym} 800 1010 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 800 980 0 0 {name=l162 lab=vss}
C {asap7/pfet_lvt.sym} 1040 980 0 0 {name=N36 l=21n nfin=1 why="as N35"}
C {lab_pin.sym} 1060 950 0 0 {name=l163 lab=g5}
C {lab_pin.sym} 1020 980 0 0 {name=l164 lab=f5}
C {lab_pin.sym} 1060 1010 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1060 980 0 0 {name=l166 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 980 0 0 {name=N37 l=21n nfin=10 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 1320 950 0 0 {name=l167 lab=s5}
C {lab_pin.sym} 1280 980 0 0 {name=l168 lab=g5}
C {lab_pin.sym} 1320 1010 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1320 980 0 0 {name=l170 lab=vdd}
C {asap7/res.sym} 0 1120 0 0 {name=R9 value=16.24k why="32 LSB"}
C {lab_pin.sym} 0 1090 0 0 {name=l171 lab=s5}
C {lab_pin.sym} 0 1150 0 0 {name=l172 lab=x}
T {bit 6} 240 1060 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 1120 0 0 {name=N38 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 280 1090 0 0 {name=l173 lab=g6}
C {lab_pin.sym} 240 1120 0 0 {name=l174 lab=f6}
C {lab_pin.sym} 280 1150 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l176 lab=vss}
C {asap7/pfet_lvt.sym} 520 1120 0 0 {name=N39 l=21n nfin=1 why="as N38"}
C {lab_pin.sym} 540 1090 0 0 {name=l177 lab=g6}
C {lab_pin.sym} 500 1120 0 0 {name=l178 lab=f6}
C {lab_pin.sym} 540 1150 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l180 lab=vdd}
C {asap7/pfet_lvt.sym} 780 1120 0 0 {name=N40 l=21n nfin=19 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 800 1090 0 0 {name=l181 lab=s6}
C {lab_pin.sym} 760 1120 0 0 {name=l182 lab=g6}
C {lab_pin.sym} 800 1150 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 800 1120 0 0 {name=l184 lab=vdd}
C {asap7/res.sym} 1040 1120 0 0 {name=R10 value=8.12k why="64 LSB"}
C {lab_pin.sym} 1040 1090 0 0 {name=l185 lab=s6}
C {lab_pin.sym} 1040 1150 0 0 {name=l186 lab=x}
T {bit 7} 1280 1060 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 1120 0 0 {name=N41 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 1320 1090 0 0 {name=l187 lab=g7}
C {lab_pin.sym} 1280 1120 0 0 {name=l188 lab=f7}
C {lab_pin.sym} 1320 1150 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 1320 1120 0 0 {name=l190 lab=vss}
C {asap7/pfet_lvt.sym} 0 1260 0 0 {name=N42 l=21n nfin=1 why="as N41"}
C {lab_pin.sym} 20 1230 0 0 {name=l191 lab=g7}
C {lab_pin.sym} -20 1260 0 0 {name=l192 lab=f7}
C {lab_pin.sym} 20 1290 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1260 0 0 {name=l194 lab=vdd}
C {asap7/pfet_lvt.sym} 260 1260 0 0 {name=N43 l=21n nfin=38 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 280 1230 0 0 {name=l195 lab=s7}
C {lab_pin.sym} 240 1260 0 0 {name=l196 lab=g7}
C {lab_pin.sym} 280 1290 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 280 1260 0 0 {name=l198 lab=vdd}
C {asap7/res.sym} 520 1260 0 0 {name=R11 value=4.06k why="128 LSB"}
C {lab_pin.sym} 520 1230 0 0 {name=l199 lab=s7}
C {lab_pin.sym} 520 1290 0 0 {name=l200 lab=x}
T {bit 8} 760 1200 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 780 1260 0 0 {name=N44 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 800 1230 0 0 {name=l201 lab=g8}
C {lab_pin.sym} 760 1260 0 0 {name=l202 lab=f8}
C {lab_pin.sym} 800 1290 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 800 1260 0 0 {name=l204 lab=vss}
C {asap7/pfet_lvt.sym} 1040 1260 0 0 {name=N45 l=21n nfin=1 why="as N44"}
C {lab_pin.sym} 1060 1230 0 0 {name=l205 lab=g8}
C {lab_pin.sym} 1020 1260 0 0 {name=l206 lab=f8}
C {lab_pin.sym} 1060 1290 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1060 1260 0 0 {name=l208 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 1260 0 0 {name=N46 l=21n nfin=75 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 1320 1230 0 0 {name=l209 lab=s8}
C {lab_pin.sym} 1280 1260 0 0 {name=l210 lab=g8}
C {lab_pin.sym} 1320 1290 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1320 1260 0 0 {name=l212 lab=vdd}
C {asap7/res.sym} 0 1400 0 0 {name=R12 value=2.03k why="256 LSB"}
C {lab_pin.sym} 0 1370 0 0 {name=l213 lab=s8}
C {lab_pin.sym} 0 1430 0 0 {name=l214 lab=x}
T {bit 9} 240 1340 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 1400 0 0 {name=N47 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {lab_pin.sym} 280 1370 0 0 {name=l215 lab=g9}
C {lab_pin.sym} 240 1400 0 0 {name=l216 lab=f9}
C {lab_pin.sym} 280 1430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l218 lab=vss}
C {asap7/pfet_lvt.sym} 520 1400 0 0 {name=N48 l=21n nfin=1 why="as N47"}
C {lab_pin.sym} 540 1370 0 0 {name=l219 lab=g9}
C {lab_pin.sym} 500 1400 0 0 {name=l220 lab=f9}
C {lab_pin.sym} 540 1430 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 540 1400 0 0 {name=l222 lab=vdd}
C {asap7/pfet_lvt.sym} 780 1400 0 0 {name=N49 l=21n nfin=150 why="scaled with the bit, about 5% of its resistance"}
C {lab_pin.sym} 800 1370 0 0 {name=l223 lab=s9}
C {lab_pin.sym} 760 1400 0 0 {name=l224 lab=g9}
C {lab_pin.sym} 800 1430 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 800 1400 0 0 {name=l226 lab=vdd}
C {asap7/res.sym} 1040 1400 0 0 {name=R13 value=1.015k why="512 LSB"}
C {lab_pin.sym} 1040 1370 0 0 {name=l227 lab=s9}
C {lab_pin.sym} 1040 1430 0 0 {name=l228 lab=x}
C {asap7/wire_load.sym} 1300 1400 0 0 {name=Cw_x}
C {lab_pin.sym} 1300 1370 0 0 {name=l229 lab=x}
C {lab_pin.sym} 1300 1430 0 0 {name=l230 lab=vss}
C {asap7/wire_load.sym} 0 1540 0 0 {name=Cw_g}
C {lab_pin.sym} 0 1510 0 0 {name=l231 lab=g}
C {lab_pin.sym} 0 1570 0 0 {name=l232 lab=vss}
C {asap7/wire_load.sym} 260 1540 0 0 {name=Cw_a}
C {lab_pin.sym} 260 1510 0 0 {name=l233 lab=a}
C {lab_pin.sym} 260 1570 0 0 {name=l234 lab=vss}
C {asap7/wire_load.sym} 520 1540 0 0 {name=Cw_o}
C {lab_pin.sym} 520 1510 0 0 {name=l235 lab=o}
C {lab_pin.sym} 520 1570 0 0 {name=l236 lab=vss}
C {asap7/wire_load.sym} 780 1540 0 0 {name=Cw_t}
C {lab_pin.sym} 780 1510 0 0 {name=l237 lab=t}
C {lab_pin.sym} 780 1570 0 0 {name=l238 lab=vss}
C {asap7/wire_load.sym} 1040 1540 0 0 {name=Cw_ia1}
C {lab_pin.sym} 1040 1510 0 0 {name=l239 lab=ia1}
C {lab_pin.sym} 1040 1570 0 0 {name=l240 lab=vss}
C {asap7/wire_load.sym} 1300 1540 0 0 {name=Cw_ia2}
C {lab_pin.sym} 1300 1510 0 0 {name=l241 lab=ia2}
C {lab_pin.sym} 1300 1570 0 0 {name=l242 lab=vss}
C {asap7/wire_load.sym} 0 1680 0 0 {name=Cw_ia3}
C {lab_pin.sym} 0 1650 0 0 {name=l243 lab=ia3}
C {lab_pin.sym} 0 1710 0 0 {name=l244 lab=vss}
C {asap7/wire_load.sym} 260 1680 0 0 {name=Cw_ib1}
C {lab_pin.sym} 260 1650 0 0 {name=l245 lab=ib1}
C {lab_pin.sym} 260 1710 0 0 {name=l246 lab=vss}
C {asap7/wire_load.sym} 520 1680 0 0 {name=Cw_ib2}
C {lab_pin.sym} 520 1650 0 0 {name=l247 lab=ib2}
C {lab_pin.sym} 520 1710 0 0 {name=l248 lab=vss}
C {asap7/wire_load.sym} 780 1680 0 0 {name=Cw_ib3}
C {lab_pin.sym} 780 1650 0 0 {name=l249 lab=ib3}
C {lab_pin.sym} 780 1710 0 0 {name=l250 lab=vss}
C {asap7/wire_load.sym} 1040 1680 0 0 {name=Cw_pa}
C {lab_pin.sym} 1040 1650 0 0 {name=l251 lab=pa}
C {lab_pin.sym} 1040 1710 0 0 {name=l252 lab=vss}
C {asap7/wire_load.sym} 1300 1680 0 0 {name=Cw_pb}
C {lab_pin.sym} 1300 1650 0 0 {name=l253 lab=pb}
C {lab_pin.sym} 1300 1710 0 0 {name=l254 lab=vss}
C {asap7/wire_load.sym} 0 1820 0 0 {name=Cw_pc}
C {lab_pin.sym} 0 1790 0 0 {name=l255 lab=pc}
C {lab_pin.sym} 0 1850 0 0 {name=l256 lab=vss}
C {asap7/wire_load.sym} 260 1820 0 0 {name=Cw_n8}
C {lab_pin.sym} 260 1790 0 0 {name=l257 lab=n8}
C {lab_pin.sym} 260 1850 0 0 {name=l258 lab=vss}
C {asap7/wire_load.sym} 520 1820 0 0 {name=Cw_n10}
C {lab_pin.sym} 520 1790 0 0 {name=l259 lab=n10}
C {lab_pin.sym} 520 1850 0 0 {name=l260 lab=vss}
C {asap7/wire_load.sym} 780 1820 0 0 {name=Cw_g0}
C {lab_pin.sym} 780 1790 0 0 {name=l261 lab=g0}
C {lab_pin.sym} 780 1850 0 0 {name=l262 lab=vss}
C {asap7/wire_load.sym} 1040 1820 0 0 {name=Cw_g1}
C {lab_pin.sym} 1040 1790 0 0 {name=l263 lab=g1}
C {lab_pin.sym} 1040 1850 0 0 {name=l264 lab=vss}
C {asap7/wire_load.sym} 1300 1820 0 0 {name=Cw_g2}
C {lab_pin.sym} 1300 1790 0 0 {name=l265 lab=g2}
C {lab_pin.sym} 1300 1850 0 0 {name=l266 lab=vss}
C {asap7/wire_load.sym} 0 1960 0 0 {name=Cw_g3}
C {lab_pin.sym} 0 1930 0 0 {name=l267 lab=g3}
C {lab_pin.sym} 0 1990 0 0 {name=l268 lab=vss}
C {asap7/wire_load.sym} 260 1960 0 0 {name=Cw_g4}
C {lab_pin.sym} 260 1930 0 0 {name=l269 lab=g4}
C {lab_pin.sym} 260 1990 0 0 {name=l270 lab=vss}
C {asap7/wire_load.sym} 520 1960 0 0 {name=Cw_g5}
C {lab_pin.sym} 520 1930 0 0 {name=l271 lab=g5}
C {lab_pin.sym} 520 1990 0 0 {name=l272 lab=vss}
C {asap7/wire_load.sym} 780 1960 0 0 {name=Cw_g6}
C {lab_pin.sym} 780 1930 0 0 {name=l273 lab=g6}
C {lab_pin.sym} 780 1990 0 0 {name=l274 lab=vss}
C {asap7/wire_load.sym} 1040 1960 0 0 {name=Cw_g7}
C {lab_pin.sym} 1040 1930 0 0 {name=l275 lab=g7}
C {lab_pin.sym} 1040 1990 0 0 {name=l276 lab=vss}
C {asap7/wire_load.sym} 1300 1960 0 0 {name=Cw_g8}
C {lab_pin.sym} 1300 1930 0 0 {name=l277 lab=g8}
C {lab_pin.sym} 1300 1990 0 0 {name=l278 lab=vss}
C {asap7/wire_load.sym} 0 2100 0 0 {name=Cw_g9}
C {lab_pin.sym} 0 2070 0 0 {name=l279 lab=g9}
C {lab_pin.sym} 0 2130 0 0 {name=l280 lab=vss}
C {asap7/wire_load.sym} 260 2100 0 0 {name=Cw_s0}
C {lab_pin.sym} 260 2070 0 0 {name=l281 lab=s0}
C {lab_pin.sym} 260 2130 0 0 {name=l282 lab=vss}
C {asap7/wire_load.sym} 520 2100 0 0 {name=Cw_s1}
C {lab_pin.sym} 520 2070 0 0 {name=l283 lab=s1}
C {lab_pin.sym} 520 2130 0 0 {name=l284 lab=vss}
C {asap7/wire_load.sym} 780 2100 0 0 {name=Cw_s2}
C {lab_pin.sym} 780 2070 0 0 {name=l285 lab=s2}
C {lab_pin.sym} 780 2130 0 0 {name=l286 lab=vss}
C {asap7/wire_load.sym} 1040 2100 0 0 {name=Cw_s3}
C {lab_pin.sym} 1040 2070 0 0 {name=l287 lab=s3}
C {lab_pin.sym} 1040 2130 0 0 {name=l288 lab=vss}
C {asap7/wire_load.sym} 1300 2100 0 0 {name=Cw_s4}
C {lab_pin.sym} 1300 2070 0 0 {name=l289 lab=s4}
C {lab_pin.sym} 1300 2130 0 0 {name=l290 lab=vss}
C {asap7/wire_load.sym} 0 2240 0 0 {name=Cw_s5}
C {lab_pin.sym} 0 2210 0 0 {name=l291 lab=s5}
C {lab_pin.sym} 0 2270 0 0 {name=l292 lab=vss}
C {asap7/wire_load.sym} 260 2240 0 0 {name=Cw_s6}
C {lab_pin.sym} 260 2210 0 0 {name=l293 lab=s6}
C {lab_pin.sym} 260 2270 0 0 {name=l294 lab=vss}
C {asap7/wire_load.sym} 520 2240 0 0 {name=Cw_s7}
C {lab_pin.sym} 520 2210 0 0 {name=l295 lab=s7}
C {lab_pin.sym} 520 2270 0 0 {name=l296 lab=vss}
C {asap7/wire_load.sym} 780 2240 0 0 {name=Cw_s8}
C {lab_pin.sym} 780 2210 0 0 {name=l297 lab=s8}
C {lab_pin.sym} 780 2270 0 0 {name=l298 lab=vss}
C {asap7/wire_load.sym} 1040 2240 0 0 {name=Cw_s9}
C {lab_pin.sym} 1040 2210 0 0 {name=l299 lab=s9}
C {lab_pin.sym} 1040 2270 0 0 {name=l300 lab=vss}
