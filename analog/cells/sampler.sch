v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 30 0 0 {name=p2 lab=inp}
C {ipin.sym} -120 60 0 0 {name=p3 lab=inn}
C {ipin.sym} -120 90 0 0 {name=p4 lab=t0}
C {ipin.sym} -120 120 0 0 {name=p5 lab=t1}
C {ipin.sym} -120 150 0 0 {name=p6 lab=t2}
C {ipin.sym} -120 180 0 0 {name=p7 lab=t3}
C {opin.sym} -120 210 0 0 {name=p8 lab=q}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -120 270 0 0 {name=p10 lab=vss}
T {clock} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=8 why="fanout 3 into the tail and resets; the PMOS tail needs the inverted clock"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clk_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=8 why="as N1"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=clk_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {PMOS input because the tank common mode of 0.3 V leaves an NMOS pair near threshold} 500 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=32 why="twice the input pair, so the tail drops little"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clk_n}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=16 why="decides 1 mV in about 30 ps with 1 fF of input load when evaluating"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=side_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=16 why="as N4"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=side_n}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=8 why="half the input pair, latch gain without loading side_p"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=side_p}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/pfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=8 why="as N6"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=side_n}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vdd}
C {asap7/nfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=8 why="as N6"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vss}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=8 why="as N8"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vss}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=2 why="resets within the low half of the clock, small for low load"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=side_p}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=clk_n}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=2 why="as N10"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=side_n}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=clk_n}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=2 why="as N10"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=clk_n}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vss}
C {asap7/nfet_lvt.sym} 0 280 0 0 {name=N13 l=21n nfin=2 why="as N10"}
C {lab_pin.sym} 20 250 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=clk_n}
C {lab_pin.sym} 20 310 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l52 lab=vss}
T {a selected capacitor couples the falling clk_n edge into its side, which delays that side} 240 220 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 280 0 0 {name=N14 l=21n nfin=1 why="passes clk_n to C1 while t0 is high"}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=trim0}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=t0}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=clk_n}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=vss}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N15 l=21n nfin=1 why="as N14 for C2"}
C {lab_pin.sym} 540 250 0 0 {name=l57 lab=trim1}
C {lab_pin.sym} 500 280 0 0 {name=l58 lab=t1}
C {lab_pin.sym} 540 310 0 0 {name=l59 lab=clk_n}
C {lab_pin.sym} 540 280 0 0 {name=l60 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N16 l=21n nfin=2 why="as N14 for C3, twice the fins for four times the capacitor still settles within the edge"}
C {lab_pin.sym} 800 250 0 0 {name=l61 lab=trim2}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=t2}
C {lab_pin.sym} 800 310 0 0 {name=l63 lab=clk_n}
C {lab_pin.sym} 800 280 0 0 {name=l64 lab=vss}
C {asap7/pfet_lvt.sym} 1040 280 0 0 {name=N17 l=21n nfin=4 why="passes clk_n to C4 on the other side while t3 is low, so the offset follows code minus 8"}
C {lab_pin.sym} 1060 250 0 0 {name=l65 lab=trim3}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=t3}
C {lab_pin.sym} 1060 310 0 0 {name=l67 lab=clk_n}
C {lab_pin.sym} 1060 280 0 0 {name=l68 lab=vdd}
C {asap7/cap.sym} 1300 280 0 0 {name=C1 value=0.065f why="one step of about 5 mV"}
C {lab_pin.sym} 1300 250 0 0 {name=l69 lab=side_p}
C {lab_pin.sym} 1300 310 0 0 {name=l70 lab=trim0}
C {asap7/cap.sym} 0 420 0 0 {name=C2 value=0.13f why="two steps"}
C {lab_pin.sym} 0 390 0 0 {name=l71 lab=side_p}
C {lab_pin.sym} 0 450 0 0 {name=l72 lab=trim1}
C {asap7/cap.sym} 260 420 0 0 {name=C3 value=0.26f why="four steps"}
C {lab_pin.sym} 260 390 0 0 {name=l73 lab=side_p}
C {lab_pin.sym} 260 450 0 0 {name=l74 lab=trim2}
C {asap7/cap.sym} 520 420 0 0 {name=C4 value=0.65f why="eight steps; larger than eight units since the PMOS pass swings its plate less"}
C {lab_pin.sym} 520 390 0 0 {name=l75 lab=side_n}
C {lab_pin.sym} 520 450 0 0 {name=l76 lab=trim3}
C {asap7/cap.sym} 780 420 0 0 {name=C5 value=0.075f why="matches the floating trim capacitors of side_p, puts code 8 within 1 mV of zero"}
C {lab_pin.sym} 780 390 0 0 {name=l77 lab=side_n}
C {lab_pin.sym} 780 450 0 0 {name=l78 lab=vss}
T {output buffers} 1020 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1040 420 0 0 {name=N18 l=21n nfin=4 why="keeps the latch load off the sense amplifier, whose offset otherwise followed the last decision"}
C {lab_pin.sym} 1060 390 0 0 {name=l79 lab=set_n}
C {lab_pin.sym} 1020 420 0 0 {name=l80 lab=out_n}
C {lab_pin.sym} 1060 450 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=l82 lab=vss}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N19 l=21n nfin=4 why="as N18"}
C {lab_pin.sym} 1320 390 0 0 {name=l83 lab=set_n}
C {lab_pin.sym} 1280 420 0 0 {name=l84 lab=out_n}
C {lab_pin.sym} 1320 450 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=l86 lab=vdd}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N20 l=21n nfin=4 why="as N18"}
C {lab_pin.sym} 20 530 0 0 {name=l87 lab=clear_n}
C {lab_pin.sym} -20 560 0 0 {name=l88 lab=out_p}
C {lab_pin.sym} 20 590 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l90 lab=vss}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N21 l=21n nfin=4 why="as N18"}
C {lab_pin.sym} 280 530 0 0 {name=l91 lab=clear_n}
C {lab_pin.sym} 240 560 0 0 {name=l92 lab=out_p}
C {lab_pin.sym} 280 590 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 280 560 0 0 {name=l94 lab=vdd}
T {output latch} 500 500 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 520 560 0 0 {name=N22 l=21n nfin=3 why="NAND latch, drives a kit cell input"}
C {lab_pin.sym} 540 530 0 0 {name=l95 lab=q}
C {lab_pin.sym} 500 560 0 0 {name=l96 lab=set_n}
C {lab_pin.sym} 540 590 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l98 lab=vdd}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N23 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 800 530 0 0 {name=l99 lab=q}
C {lab_pin.sym} 760 560 0 0 {name=l100 lab=q_n}
C {lab_pin.sym} 800 590 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l102 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 560 0 0 {name=N24 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 1060 530 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1020 560 0 0 {name=l104 lab=set_n}
C {lab_pin.sym} 1060 590 0 0 {name=l105 lab=latch_a}
C {lab_pin.sym} 1060 560 0 0 {name=l106 lab=vss}
C {asap7/nfet_lvt.sym} 1300 560 0 0 {name=N25 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 1320 530 0 0 {name=l107 lab=latch_a}
C {lab_pin.sym} 1280 560 0 0 {name=l108 lab=q_n}
C {lab_pin.sym} 1320 590 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1320 560 0 0 {name=l110 lab=vss}
C {asap7/pfet_lvt.sym} 0 700 0 0 {name=N26 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 20 670 0 0 {name=l111 lab=q_n}
C {lab_pin.sym} -20 700 0 0 {name=l112 lab=clear_n}
C {lab_pin.sym} 20 730 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l114 lab=vdd}
C {asap7/pfet_lvt.sym} 260 700 0 0 {name=N27 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 280 670 0 0 {name=l115 lab=q_n}
C {lab_pin.sym} 240 700 0 0 {name=l116 lab=q}
C {lab_pin.sym} 280 730 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l118 lab=vdd}
C {asap7/nfet_lvt.sym} 520 700 0 0 {name=N28 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 540 670 0 0 {name=l119 lab=q_n}
C {lab_pin.sym} 500 700 0 0 {name=l120 lab=clear_n}
C {lab_pin.sym} 540 730 0 0 {name=l121 lab=latch_b}
C {lab_pin.sym} 540 700 0 0 {name=l122 lab=vss}
C {asap7/nfet_lvt.sym} 780 700 0 0 {name=N29 l=21n nfin=3 why="as N22"}
C {lab_pin.sym} 800 670 0 0 {name=l123 lab=latch_b}
C {lab_pin.sym} 760 700 0 0 {name=l124 lab=q}
C {lab_pin.sym} 800 730 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 800 700 0 0 {name=l126 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_clk_n}
C {lab_pin.sym} 1040 670 0 0 {name=l127 lab=clk_n}
C {lab_pin.sym} 1040 730 0 0 {name=l128 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_tail}
C {lab_pin.sym} 1300 670 0 0 {name=l129 lab=tail}
C {lab_pin.sym} 1300 730 0 0 {name=l130 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_side_p}
C {lab_pin.sym} 0 810 0 0 {name=l131 lab=side_p}
C {lab_pin.sym} 0 870 0 0 {name=l132 lab=vss}
C {asap7/wire_load.sym} 260 840 0 0 {name=Cw_side_n}
C {lab_pin.sym} 260 810 0 0 {name=l133 lab=side_n}
C {lab_pin.sym} 260 870 0 0 {name=l134 lab=vss}
C {asap7/wire_load.sym} 520 840 0 0 {name=Cw_out_p}
C {lab_pin.sym} 520 810 0 0 {name=l135 lab=out_p}
C {lab_pin.sym} 520 870 0 0 {name=l136 lab=vss}
C {asap7/wire_load.sym} 780 840 0 0 {name=Cw_out_n}
C {lab_pin.sym} 780 810 0 0 {name=l137 lab=out_n}
C {lab_pin.sym} 780 870 0 0 {name=l138 lab=vss}
C {asap7/wire_load.sym} 1040 840 0 0 {name=Cw_trim0}
C {lab_pin.sym} 1040 810 0 0 {name=l139 lab=trim0}
C {lab_pin.sym} 1040 870 0 0 {name=l140 lab=vss}
C {asap7/wire_load.sym} 1300 840 0 0 {name=Cw_trim1}
C {lab_pin.sym} 1300 810 0 0 {name=l141 lab=trim1}
C {lab_pin.sym} 1300 870 0 0 {name=l142 lab=vss}
C {asap7/wire_load.sym} 0 980 0 0 {name=Cw_trim2}
C {lab_pin.sym} 0 950 0 0 {name=l143 lab=trim2}
C {lab_pin.sym} 0 1010 0 0 {name=l144 lab=vss}
C {asap7/wire_load.sym} 260 980 0 0 {name=Cw_trim3}
C {lab_pin.sym} 260 950 0 0 {name=l145 lab=trim3}
C {lab_pin.sym} 260 1010 0 0 {name=l146 lab=vss}
C {asap7/wire_load.sym} 520 980 0 0 {name=Cw_set_n}
C {lab_pin.sym} 520 950 0 0 {name=l147 lab=set_n}
C {lab_pin.sym} 520 1010 0 0 {name=l148 lab=vss}
C {asap7/wire_load.sym} 780 980 0 0 {name=Cw_clear_n}
C {lab_pin.sym} 780 950 0 0 {name=l149 lab=clear_n}
C {lab_pin.sym} 780 1010 0 0 {name=l150 lab=vss}
C {asap7/wire_load.sym} 1040 980 0 0 {name=Cw_q_n}
C {lab_pin.sym} 1040 950 0 0 {name=l151 lab=q_n}
C {lab_pin.sym} 1040 1010 0 0 {name=l152 lab=vss}
C {asap7/wire_load.sym} 1300 980 0 0 {name=Cw_latch_a}
C {lab_pin.sym} 1300 950 0 0 {name=l153 lab=latch_a}
C {lab_pin.sym} 1300 1010 0 0 {name=l154 lab=vss}
C {asap7/wire_load.sym} 0 1120 0 0 {name=Cw_latch_b}
C {lab_pin.sym} 0 1090 0 0 {name=l155 lab=latch_b}
C {lab_pin.sym} 0 1150 0 0 {name=l156 lab=vss}
