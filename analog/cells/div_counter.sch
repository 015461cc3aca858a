v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_counter (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=clk2}
C {ipin.sym} -120 30 0 0 {name=p2 lab=clk_osc}
C {ipin.sym} -120 60 0 0 {name=p3 lab=p0}
C {ipin.sym} -120 90 0 0 {name=p4 lab=p1}
C {ipin.sym} -120 120 0 0 {name=p5 lab=p2}
C {ipin.sym} -120 150 0 0 {name=p6 lab=p3}
C {ipin.sym} -120 180 0 0 {name=p7 lab=s}
C {ipin.sym} -120 210 0 0 {name=p8 lab=sync}
C {opin.sym} -120 240 0 0 {name=p9 lab=mc}
C {opin.sym} -120 270 0 0 {name=p10 lab=out}
C {iopin.sym} -120 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -120 330 0 0 {name=p12 lab=vss}
T {sync capture on falling edge} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=1 why="sync moves once per lock, minimum device"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=capture_latch}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sync}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=1 why="minimum clock load"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=capture_latch}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=clk_osc}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=capture_down}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=capture_down}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=sync}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/nfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=1 why="precharge low has a whole clock-high phase"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=capture_eval}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=clk_osc}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {asap7/pfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=2 why="twice the output stage strength keeps the bump of a held low run small"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=capture_eval}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=capture_latch}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=capture_up}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=2 why="same as N5"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=capture_up}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk_osc}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=1 why="run drives six gates and changes once per lock, one fin"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=run}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=capture_eval}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=1 why="minimum clock load"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=run}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=clk_osc}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=run_hold}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vdd}
C {asap7/pfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=1 why="same as N8"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=run_hold}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=capture_eval}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vdd}
T {start pulse} 760 80 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=start}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=run}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=1 why="minimum clock load"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=start}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=clk_osc}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=start_down}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=start_down}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=run}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vss}
T {first counter stage} -20 220 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 280 0 0 {name=N13 l=21n nfin=2 why="clock switch next to one_latch, so no node of the stack below can share charge with it after the edge"}
C {lab_pin.sym} 20 250 0 0 {name=l49 lab=one_latch}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=clk2}
C {lab_pin.sym} 20 310 0 0 {name=l51 lab=one_top}
C {lab_pin.sym} 20 280 0 0 {name=l52 lab=vss}
C {asap7/nfet_lvt.sym} 260 280 0 0 {name=N14 l=21n nfin=2 why="five-high stack at most, two fins settle it inside one clk_osc cycle at 6.5 GHz"}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=one_top}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=run}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=one_branch}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=vss}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N15 l=21n nfin=2 why="run_two is the second state, read from the third stage latch"}
C {lab_pin.sym} 540 250 0 0 {name=l57 lab=one_branch}
C {lab_pin.sym} 500 280 0 0 {name=l58 lab=run_two}
C {lab_pin.sym} 540 310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l60 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N16 l=21n nfin=2 why="as N14"}
C {lab_pin.sym} 800 250 0 0 {name=l61 lab=one_branch}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=p2}
C {lab_pin.sym} 800 310 0 0 {name=l63 lab=one_mode}
C {lab_pin.sym} 800 280 0 0 {name=l64 lab=vss}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N17 l=21n nfin=2 why="as N14"}
C {lab_pin.sym} 1060 250 0 0 {name=l65 lab=one_mode}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=run_one}
C {lab_pin.sym} 1060 310 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l68 lab=vss}
C {asap7/nfet_lvt.sym} 1300 280 0 0 {name=N18 l=21n nfin=2 why="as N14"}
C {lab_pin.sym} 1320 250 0 0 {name=l69 lab=one_branch}
C {lab_pin.sym} 1280 280 0 0 {name=l70 lab=p0}
C {lab_pin.sym} 1320 310 0 0 {name=l71 lab=odd_mode}
C {lab_pin.sym} 1320 280 0 0 {name=l72 lab=vss}
C {asap7/nfet_lvt.sym} 0 420 0 0 {name=N19 l=21n nfin=2 why="as N14"}
C {lab_pin.sym} 20 390 0 0 {name=l73 lab=odd_mode}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=run_three}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=odd_t}
C {lab_pin.sym} 20 420 0 0 {name=l76 lab=vss}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N20 l=21n nfin=2 why="as N14"}
C {lab_pin.sym} 280 390 0 0 {name=l77 lab=odd_t}
C {lab_pin.sym} 240 420 0 0 {name=l78 lab=t}
C {lab_pin.sym} 280 450 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l80 lab=vss}
C {asap7/pfet_lvt.sym} 520 420 0 0 {name=N21 l=21n nfin=1 why="holds one_latch high while sync holds the counter"}
C {lab_pin.sym} 540 390 0 0 {name=l81 lab=one_latch}
C {lab_pin.sym} 500 420 0 0 {name=l82 lab=run}
C {lab_pin.sym} 540 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=vdd}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N22 l=21n nfin=2 why="three-high pull-up with N25 N27, two fins, static codes next to one_latch"}
C {lab_pin.sym} 800 390 0 0 {name=l85 lab=one_latch}
C {lab_pin.sym} 760 420 0 0 {name=l86 lab=p0}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=pull_c}
C {lab_pin.sym} 800 420 0 0 {name=l88 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 420 0 0 {name=N23 l=21n nfin=2 why="as N22"}
C {lab_pin.sym} 1060 390 0 0 {name=l89 lab=one_latch}
C {lab_pin.sym} 1020 420 0 0 {name=l90 lab=run_three}
C {lab_pin.sym} 1060 450 0 0 {name=l91 lab=pull_c}
C {lab_pin.sym} 1060 420 0 0 {name=l92 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 420 0 0 {name=N24 l=21n nfin=2 why="as N22"}
C {lab_pin.sym} 1320 390 0 0 {name=l93 lab=one_latch}
C {lab_pin.sym} 1280 420 0 0 {name=l94 lab=t}
C {lab_pin.sym} 1320 450 0 0 {name=l95 lab=pull_c}
C {lab_pin.sym} 1320 420 0 0 {name=l96 lab=vdd}
C {asap7/pfet_lvt.sym} 0 560 0 0 {name=N25 l=21n nfin=2 why="as N22"}
C {lab_pin.sym} 20 530 0 0 {name=l97 lab=pull_c}
C {lab_pin.sym} -20 560 0 0 {name=l98 lab=p2}
C {lab_pin.sym} 20 590 0 0 {name=l99 lab=pull_b}
C {lab_pin.sym} 20 560 0 0 {name=l100 lab=vdd}
C {asap7/pfet_lvt.sym} 260 560 0 0 {name=N26 l=21n nfin=2 why="as N22"}
C {lab_pin.sym} 280 530 0 0 {name=l101 lab=pull_c}
C {lab_pin.sym} 240 560 0 0 {name=l102 lab=run_one}
C {lab_pin.sym} 280 590 0 0 {name=l103 lab=pull_b}
C {lab_pin.sym} 280 560 0 0 {name=l104 lab=vdd}
C {asap7/pfet_lvt.sym} 520 560 0 0 {name=N27 l=21n nfin=2 why="as N22"}
C {lab_pin.sym} 540 530 0 0 {name=l105 lab=pull_b}
C {lab_pin.sym} 500 560 0 0 {name=l106 lab=run_two}
C {lab_pin.sym} 540 590 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 560 0 0 {name=l108 lab=vdd}
C {asap7/nfet_lvt.sym} 780 560 0 0 {name=N28 l=21n nfin=1 why="precharge low has a whole clk2-high phase"}
C {lab_pin.sym} 800 530 0 0 {name=l109 lab=one_eval}
C {lab_pin.sym} 760 560 0 0 {name=l110 lab=clk2}
C {lab_pin.sym} 800 590 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 560 0 0 {name=l112 lab=vss}
C {asap7/pfet_lvt.sym} 1040 560 0 0 {name=N29 l=21n nfin=2 why="twice the output stage strength keeps the bump of a held low output small"}
C {lab_pin.sym} 1060 530 0 0 {name=l113 lab=one_eval}
C {lab_pin.sym} 1020 560 0 0 {name=l114 lab=one_latch}
C {lab_pin.sym} 1060 590 0 0 {name=l115 lab=one_up}
C {lab_pin.sym} 1060 560 0 0 {name=l116 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 560 0 0 {name=N30 l=21n nfin=2 why="same as N29"}
C {lab_pin.sym} 1320 530 0 0 {name=l117 lab=one_up}
C {lab_pin.sym} 1280 560 0 0 {name=l118 lab=clk2}
C {lab_pin.sym} 1320 590 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 560 0 0 {name=l120 lab=vdd}
C {asap7/nfet_lvt.sym} 0 700 0 0 {name=N31 l=21n nfin=1 why="counter outputs drive a few gates at half the clock rate or less, one fin"}
C {lab_pin.sym} 20 670 0 0 {name=l121 lab=run_one}
C {lab_pin.sym} -20 700 0 0 {name=l122 lab=one_eval}
C {lab_pin.sym} 20 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l124 lab=vss}
C {asap7/pfet_lvt.sym} 260 700 0 0 {name=N32 l=21n nfin=1 why="same as N31"}
C {lab_pin.sym} 280 670 0 0 {name=l125 lab=run_one}
C {lab_pin.sym} 240 700 0 0 {name=l126 lab=clk2}
C {lab_pin.sym} 280 730 0 0 {name=l127 lab=one_hold}
C {lab_pin.sym} 280 700 0 0 {name=l128 lab=vdd}
C {asap7/pfet_lvt.sym} 520 700 0 0 {name=N33 l=21n nfin=1 why="same as N31"}
C {lab_pin.sym} 540 670 0 0 {name=l129 lab=one_hold}
C {lab_pin.sym} 500 700 0 0 {name=l130 lab=one_eval}
C {lab_pin.sym} 540 730 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 540 700 0 0 {name=l132 lab=vdd}
T {second counter stage} 760 640 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 780 700 0 0 {name=N34 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 800 670 0 0 {name=l133 lab=two_latch}
C {lab_pin.sym} 760 700 0 0 {name=l134 lab=run_one}
C {lab_pin.sym} 800 730 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 800 700 0 0 {name=l136 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 700 0 0 {name=N35 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1060 670 0 0 {name=l137 lab=two_latch}
C {lab_pin.sym} 1020 700 0 0 {name=l138 lab=clk2}
C {lab_pin.sym} 1060 730 0 0 {name=l139 lab=two_down}
C {lab_pin.sym} 1060 700 0 0 {name=l140 lab=vss}
C {asap7/nfet_lvt.sym} 1300 700 0 0 {name=N36 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1320 670 0 0 {name=l141 lab=two_down}
C {lab_pin.sym} 1280 700 0 0 {name=l142 lab=run_one}
C {lab_pin.sym} 1320 730 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l144 lab=vss}
C {asap7/nfet_lvt.sym} 0 840 0 0 {name=N37 l=21n nfin=1 why="as N28"}
C {lab_pin.sym} 20 810 0 0 {name=l145 lab=two_eval}
C {lab_pin.sym} -20 840 0 0 {name=l146 lab=clk2}
C {lab_pin.sym} 20 870 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l148 lab=vss}
C {asap7/pfet_lvt.sym} 260 840 0 0 {name=N38 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 280 810 0 0 {name=l149 lab=two_eval}
C {lab_pin.sym} 240 840 0 0 {name=l150 lab=two_latch}
C {lab_pin.sym} 280 870 0 0 {name=l151 lab=two_up}
C {lab_pin.sym} 280 840 0 0 {name=l152 lab=vdd}
C {asap7/pfet_lvt.sym} 520 840 0 0 {name=N39 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 540 810 0 0 {name=l153 lab=two_up}
C {lab_pin.sym} 500 840 0 0 {name=l154 lab=clk2}
C {lab_pin.sym} 540 870 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 540 840 0 0 {name=l156 lab=vdd}
C {asap7/nfet_lvt.sym} 780 840 0 0 {name=N40 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 800 810 0 0 {name=l157 lab=run_twob}
C {lab_pin.sym} 760 840 0 0 {name=l158 lab=two_eval}
C {lab_pin.sym} 800 870 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 840 0 0 {name=l160 lab=vss}
C {asap7/pfet_lvt.sym} 1040 840 0 0 {name=N41 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 1060 810 0 0 {name=l161 lab=run_twob}
C {lab_pin.sym} 1020 840 0 0 {name=l162 lab=clk2}
C {lab_pin.sym} 1060 870 0 0 {name=l163 lab=two_hold}
C {lab_pin.sym} 1060 840 0 0 {name=l164 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 840 0 0 {name=N42 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 1320 810 0 0 {name=l165 lab=two_hold}
C {lab_pin.sym} 1280 840 0 0 {name=l166 lab=two_eval}
C {lab_pin.sym} 1320 870 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1320 840 0 0 {name=l168 lab=vdd}
T {third counter stage} -20 920 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 0 980 0 0 {name=N43 l=21n nfin=2 why="run_two drives seven gates and clocks t, two fins"}
C {lab_pin.sym} 20 950 0 0 {name=l169 lab=run_two}
C {lab_pin.sym} -20 980 0 0 {name=l170 lab=run_twob}
C {lab_pin.sym} 20 1010 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l172 lab=vdd}
C {asap7/nfet_lvt.sym} 260 980 0 0 {name=N44 l=21n nfin=2 why="same as N43"}
C {lab_pin.sym} 280 950 0 0 {name=l173 lab=run_two}
C {lab_pin.sym} 240 980 0 0 {name=l174 lab=clk2}
C {lab_pin.sym} 280 1010 0 0 {name=l175 lab=three_down}
C {lab_pin.sym} 280 980 0 0 {name=l176 lab=vss}
C {asap7/nfet_lvt.sym} 520 980 0 0 {name=N45 l=21n nfin=2 why="same as N43"}
C {lab_pin.sym} 540 950 0 0 {name=l177 lab=three_down}
C {lab_pin.sym} 500 980 0 0 {name=l178 lab=run_twob}
C {lab_pin.sym} 540 1010 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 540 980 0 0 {name=l180 lab=vss}
C {asap7/nfet_lvt.sym} 780 980 0 0 {name=N46 l=21n nfin=1 why="as N28"}
C {lab_pin.sym} 800 950 0 0 {name=l181 lab=three_eval}
C {lab_pin.sym} 760 980 0 0 {name=l182 lab=clk2}
C {lab_pin.sym} 800 1010 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 800 980 0 0 {name=l184 lab=vss}
C {asap7/pfet_lvt.sym} 1040 980 0 0 {name=N47 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 1060 950 0 0 {name=l185 lab=three_eval}
C {lab_pin.sym} 1020 980 0 0 {name=l186 lab=run_two}
C {lab_pin.sym} 1060 1010 0 0 {name=l187 lab=three_up}
C {lab_pin.sym} 1060 980 0 0 {name=l188 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 980 0 0 {name=N48 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 1320 950 0 0 {name=l189 lab=three_up}
C {lab_pin.sym} 1280 980 0 0 {name=l190 lab=clk2}
C {lab_pin.sym} 1320 1010 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1320 980 0 0 {name=l192 lab=vdd}
C {asap7/nfet_lvt.sym} 0 1120 0 0 {name=N49 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 20 1090 0 0 {name=l193 lab=run_three}
C {lab_pin.sym} -20 1120 0 0 {name=l194 lab=three_eval}
C {lab_pin.sym} 20 1150 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l196 lab=vss}
C {asap7/pfet_lvt.sym} 260 1120 0 0 {name=N50 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 280 1090 0 0 {name=l197 lab=run_three}
C {lab_pin.sym} 240 1120 0 0 {name=l198 lab=clk2}
C {lab_pin.sym} 280 1150 0 0 {name=l199 lab=three_hold}
C {lab_pin.sym} 280 1120 0 0 {name=l200 lab=vdd}
C {asap7/pfet_lvt.sym} 520 1120 0 0 {name=N51 l=21n nfin=1 why="as N31"}
C {lab_pin.sym} 540 1090 0 0 {name=l201 lab=three_hold}
C {lab_pin.sym} 500 1120 0 0 {name=l202 lab=three_eval}
C {lab_pin.sym} 540 1150 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l204 lab=vdd}
T {half-period toggle} 760 1060 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 780 1120 0 0 {name=N52 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 800 1090 0 0 {name=l205 lab=toggle_up}
C {lab_pin.sym} 760 1120 0 0 {name=l206 lab=t}
C {lab_pin.sym} 800 1150 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 800 1120 0 0 {name=l208 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 1120 0 0 {name=N53 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1060 1090 0 0 {name=l209 lab=toggle_latch}
C {lab_pin.sym} 1020 1120 0 0 {name=l210 lab=run_two}
C {lab_pin.sym} 1060 1150 0 0 {name=l211 lab=toggle_up}
C {lab_pin.sym} 1060 1120 0 0 {name=l212 lab=vdd}
C {asap7/nfet_lvt.sym} 1300 1120 0 0 {name=N54 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1320 1090 0 0 {name=l213 lab=toggle_latch}
C {lab_pin.sym} 1280 1120 0 0 {name=l214 lab=t}
C {lab_pin.sym} 1320 1150 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1320 1120 0 0 {name=l216 lab=vss}
C {asap7/pfet_lvt.sym} 0 1260 0 0 {name=N55 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 20 1230 0 0 {name=l217 lab=toggle_eval}
C {lab_pin.sym} -20 1260 0 0 {name=l218 lab=run_two}
C {lab_pin.sym} 20 1290 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1260 0 0 {name=l220 lab=vdd}
C {asap7/nfet_lvt.sym} 260 1260 0 0 {name=N56 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 280 1230 0 0 {name=l221 lab=toggle_eval}
C {lab_pin.sym} 240 1260 0 0 {name=l222 lab=toggle_latch}
C {lab_pin.sym} 280 1290 0 0 {name=l223 lab=toggle_mid}
C {lab_pin.sym} 280 1260 0 0 {name=l224 lab=vss}
C {asap7/nfet_lvt.sym} 520 1260 0 0 {name=N57 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 540 1230 0 0 {name=l225 lab=toggle_mid}
C {lab_pin.sym} 500 1260 0 0 {name=l226 lab=run_two}
C {lab_pin.sym} 540 1290 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 540 1260 0 0 {name=l228 lab=vss}
C {asap7/pfet_lvt.sym} 780 1260 0 0 {name=N58 l=21n nfin=1 why="t drives eight gates at the half-period rate, one fin"}
C {lab_pin.sym} 800 1230 0 0 {name=l229 lab=t}
C {lab_pin.sym} 760 1260 0 0 {name=l230 lab=toggle_eval}
C {lab_pin.sym} 800 1290 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 800 1260 0 0 {name=l232 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 1260 0 0 {name=N59 l=21n nfin=1 why="same as N58"}
C {lab_pin.sym} 1060 1230 0 0 {name=l233 lab=t}
C {lab_pin.sym} 1020 1260 0 0 {name=l234 lab=run_two}
C {lab_pin.sym} 1060 1290 0 0 {name=l235 lab=toggle_hold}
C {lab_pin.sym} 1060 1260 0 0 {name=l236 lab=vss}
C {asap7/nfet_lvt.sym} 1300 1260 0 0 {name=N60 l=21n nfin=1 why="same as N58"}
C {lab_pin.sym} 1320 1230 0 0 {name=l237 lab=toggle_hold}
C {lab_pin.sym} 1280 1260 0 0 {name=l238 lab=toggle_eval}
C {lab_pin.sym} 1320 1290 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1320 1260 0 0 {name=l240 lab=vss}
C {asap7/nfet_lvt.sym} 0 1400 0 0 {name=N61 l=21n nfin=1 why="sets t high while sync holds, when run_two is high and nothing pulls toggle_eval up"}
C {lab_pin.sym} 20 1370 0 0 {name=l241 lab=toggle_eval}
C {lab_pin.sym} -20 1400 0 0 {name=l242 lab=start}
C {lab_pin.sym} 20 1430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l244 lab=vss}
T {modulus control} 240 1340 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 260 1400 0 0 {name=N62 l=21n nfin=1 why="four-high stack, this term has two clk_osc cycles to settle"}
C {lab_pin.sym} 280 1370 0 0 {name=l245 lab=mc_n}
C {lab_pin.sym} 240 1400 0 0 {name=l246 lab=s}
C {lab_pin.sym} 280 1430 0 0 {name=l247 lab=mc_a}
C {lab_pin.sym} 280 1400 0 0 {name=l248 lab=vss}
C {asap7/nfet_lvt.sym} 520 1400 0 0 {name=N63 l=21n nfin=1 why="same as N62"}
C {lab_pin.sym} 540 1370 0 0 {name=l249 lab=mc_a}
C {lab_pin.sym} 500 1400 0 0 {name=l250 lab=run_one}
C {lab_pin.sym} 540 1430 0 0 {name=l251 lab=mc_b}
C {lab_pin.sym} 540 1400 0 0 {name=l252 lab=vss}
C {asap7/nfet_lvt.sym} 780 1400 0 0 {name=N64 l=21n nfin=1 why="same as N62"}
C {lab_pin.sym} 800 1370 0 0 {name=l253 lab=mc_b}
C {lab_pin.sym} 760 1400 0 0 {name=l254 lab=run_twob}
C {lab_pin.sym} 800 1430 0 0 {name=l255 lab=mc_c}
C {lab_pin.sym} 800 1400 0 0 {name=l256 lab=vss}
C {asap7/nfet_lvt.sym} 1040 1400 0 0 {name=N65 l=21n nfin=1 why="same as N62"}
C {lab_pin.sym} 1060 1370 0 0 {name=l257 lab=mc_c}
C {lab_pin.sym} 1020 1400 0 0 {name=l258 lab=t}
C {lab_pin.sym} 1060 1430 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1060 1400 0 0 {name=l260 lab=vss}
C {asap7/nfet_lvt.sym} 1300 1400 0 0 {name=N66 l=21n nfin=2 why="start term has half a clk_osc cycle, two fins"}
C {lab_pin.sym} 1320 1370 0 0 {name=l261 lab=mc_n}
C {lab_pin.sym} 1280 1400 0 0 {name=l262 lab=run}
C {lab_pin.sym} 1320 1430 0 0 {name=l263 lab=mc_d}
C {lab_pin.sym} 1320 1400 0 0 {name=l264 lab=vss}
C {asap7/nfet_lvt.sym} 0 1540 0 0 {name=N67 l=21n nfin=2 why="same as N66"}
C {lab_pin.sym} 20 1510 0 0 {name=l265 lab=mc_d}
C {lab_pin.sym} -20 1540 0 0 {name=l266 lab=start}
C {lab_pin.sym} 20 1570 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l268 lab=vss}
C {asap7/pfet_lvt.sym} 260 1540 0 0 {name=N68 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 280 1510 0 0 {name=l269 lab=mc_top}
C {lab_pin.sym} 240 1540 0 0 {name=l270 lab=s}
C {lab_pin.sym} 280 1570 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 280 1540 0 0 {name=l272 lab=vdd}
C {asap7/pfet_lvt.sym} 520 1540 0 0 {name=N69 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 540 1510 0 0 {name=l273 lab=mc_top}
C {lab_pin.sym} 500 1540 0 0 {name=l274 lab=run_one}
C {lab_pin.sym} 540 1570 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 540 1540 0 0 {name=l276 lab=vdd}
C {asap7/pfet_lvt.sym} 780 1540 0 0 {name=N70 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 800 1510 0 0 {name=l277 lab=mc_top}
C {lab_pin.sym} 760 1540 0 0 {name=l278 lab=run_twob}
C {lab_pin.sym} 800 1570 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 800 1540 0 0 {name=l280 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 1540 0 0 {name=N71 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1060 1510 0 0 {name=l281 lab=mc_top}
C {lab_pin.sym} 1020 1540 0 0 {name=l282 lab=t}
C {lab_pin.sym} 1060 1570 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1060 1540 0 0 {name=l284 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 1540 0 0 {name=N72 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1320 1510 0 0 {name=l285 lab=mc_n}
C {lab_pin.sym} 1280 1540 0 0 {name=l286 lab=run}
C {lab_pin.sym} 1320 1570 0 0 {name=l287 lab=mc_top}
C {lab_pin.sym} 1320 1540 0 0 {name=l288 lab=vdd}
C {asap7/pfet_lvt.sym} 0 1680 0 0 {name=N73 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 20 1650 0 0 {name=l289 lab=mc_n}
C {lab_pin.sym} -20 1680 0 0 {name=l290 lab=start}
C {lab_pin.sym} 20 1710 0 0 {name=l291 lab=mc_top}
C {lab_pin.sym} 20 1680 0 0 {name=l292 lab=vdd}
C {asap7/nfet_lvt.sym} 260 1680 0 0 {name=N74 l=21n nfin=1 why="drives the swallow gate of the prescaler"}
C {lab_pin.sym} 280 1650 0 0 {name=l293 lab=mc}
C {lab_pin.sym} 240 1680 0 0 {name=l294 lab=mc_n}
C {lab_pin.sym} 280 1710 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 280 1680 0 0 {name=l296 lab=vss}
C {asap7/pfet_lvt.sym} 520 1680 0 0 {name=N75 l=21n nfin=1 why="same as N74"}
C {lab_pin.sym} 540 1650 0 0 {name=l297 lab=mc}
C {lab_pin.sym} 500 1680 0 0 {name=l298 lab=mc_n}
C {lab_pin.sym} 540 1710 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 540 1680 0 0 {name=l300 lab=vdd}
T {retiming and output} 760 1620 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 780 1680 0 0 {name=N76 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 800 1650 0 0 {name=l301 lab=retime_up}
C {lab_pin.sym} 760 1680 0 0 {name=l302 lab=t}
C {lab_pin.sym} 800 1710 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 800 1680 0 0 {name=l304 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 1680 0 0 {name=N77 l=21n nfin=1 why="minimum clock load"}
C {lab_pin.sym} 1060 1650 0 0 {name=l305 lab=retime_latch}
C {lab_pin.sym} 1020 1680 0 0 {name=l306 lab=clk_osc}
C {lab_pin.sym} 1060 1710 0 0 {name=l307 lab=retime_up}
C {lab_pin.sym} 1060 1680 0 0 {name=l308 lab=vdd}
C {asap7/nfet_lvt.sym} 1300 1680 0 0 {name=N78 l=21n nfin=1 why="minimum device"}
C {lab_pin.sym} 1320 1650 0 0 {name=l309 lab=retime_latch}
C {lab_pin.sym} 1280 1680 0 0 {name=l310 lab=t}
C {lab_pin.sym} 1320 1710 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1320 1680 0 0 {name=l312 lab=vss}
C {asap7/pfet_lvt.sym} 0 1820 0 0 {name=N79 l=21n nfin=1 why="minimum clock load"}
C {lab_pin.sym} 20 1790 0 0 {name=l313 lab=retime_eval}
C {lab_pin.sym} -20 1820 0 0 {name=l314 lab=clk_osc}
C {lab_pin.sym} 20 1850 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l316 lab=vdd}
C {asap7/nfet_lvt.sym} 260 1820 0 0 {name=N80 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 280 1790 0 0 {name=l317 lab=retime_eval}
C {lab_pin.sym} 240 1820 0 0 {name=l318 lab=retime_latch}
C {lab_pin.sym} 280 1850 0 0 {name=l319 lab=retime_mid}
C {lab_pin.sym} 280 1820 0 0 {name=l320 lab=vss}
C {asap7/nfet_lvt.sym} 520 1820 0 0 {name=N81 l=21n nfin=2 why="as N29"}
C {lab_pin.sym} 540 1790 0 0 {name=l321 lab=retime_mid}
C {lab_pin.sym} 500 1820 0 0 {name=l322 lab=clk_osc}
C {lab_pin.sym} 540 1850 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 540 1820 0 0 {name=l324 lab=vss}
C {asap7/pfet_lvt.sym} 780 1820 0 0 {name=N82 l=21n nfin=1 why="drives the output inverter only"}
C {lab_pin.sym} 800 1790 0 0 {name=l325 lab=retimed}
C {lab_pin.sym} 760 1820 0 0 {name=l326 lab=retime_eval}
C {lab_pin.sym} 800 1850 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 800 1820 0 0 {name=l328 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 1820 0 0 {name=N83 l=21n nfin=1 why="same as N82"}
C {lab_pin.sym} 1060 1790 0 0 {name=l329 lab=retimed}
C {lab_pin.sym} 1020 1820 0 0 {name=l330 lab=clk_osc}
C {lab_pin.sym} 1060 1850 0 0 {name=l331 lab=retime_hold}
C {lab_pin.sym} 1060 1820 0 0 {name=l332 lab=vss}
C {asap7/nfet_lvt.sym} 1300 1820 0 0 {name=N84 l=21n nfin=1 why="same as N82"}
C {lab_pin.sym} 1320 1790 0 0 {name=l333 lab=retime_hold}
C {lab_pin.sym} 1280 1820 0 0 {name=l334 lab=retime_eval}
C {lab_pin.sym} 1320 1850 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1320 1820 0 0 {name=l336 lab=vss}
C {asap7/nfet_lvt.sym} 0 1960 0 0 {name=N85 l=21n nfin=2 why="static output for the wire above and the logic, hides the dip of a held high retimed"}
C {lab_pin.sym} 20 1930 0 0 {name=l337 lab=out}
C {lab_pin.sym} -20 1960 0 0 {name=l338 lab=retimed}
C {lab_pin.sym} 20 1990 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l340 lab=vss}
C {asap7/pfet_lvt.sym} 260 1960 0 0 {name=N86 l=21n nfin=2 why="same as N85"}
C {lab_pin.sym} 280 1930 0 0 {name=l341 lab=out}
C {lab_pin.sym} 240 1960 0 0 {name=l342 lab=retimed}
C {lab_pin.sym} 280 1990 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 280 1960 0 0 {name=l344 lab=vdd}
C {asap7/wire_load.sym} 520 1960 0 0 {name=Cw_capture_latch}
C {lab_pin.sym} 520 1930 0 0 {name=l345 lab=capture_latch}
C {lab_pin.sym} 520 1990 0 0 {name=l346 lab=vss}
C {asap7/wire_load.sym} 780 1960 0 0 {name=Cw_capture_down}
C {lab_pin.sym} 780 1930 0 0 {name=l347 lab=capture_down}
C {lab_pin.sym} 780 1990 0 0 {name=l348 lab=vss}
C {asap7/wire_load.sym} 1040 1960 0 0 {name=Cw_capture_eval}
C {lab_pin.sym} 1040 1930 0 0 {name=l349 lab=capture_eval}
C {lab_pin.sym} 1040 1990 0 0 {name=l350 lab=vss}
C {asap7/wire_load.sym} 1300 1960 0 0 {name=Cw_capture_up}
C {lab_pin.sym} 1300 1930 0 0 {name=l351 lab=capture_up}
C {lab_pin.sym} 1300 1990 0 0 {name=l352 lab=vss}
C {asap7/wire_load.sym} 0 2100 0 0 {name=Cw_run}
C {lab_pin.sym} 0 2070 0 0 {name=l353 lab=run}
C {lab_pin.sym} 0 2130 0 0 {name=l354 lab=vss}
C {asap7/wire_load.sym} 260 2100 0 0 {name=Cw_run_hold}
C {lab_pin.sym} 260 2070 0 0 {name=l355 lab=run_hold}
C {lab_pin.sym} 260 2130 0 0 {name=l356 lab=vss}
C {asap7/wire_load.sym} 520 2100 0 0 {name=Cw_start}
C {lab_pin.sym} 520 2070 0 0 {name=l357 lab=start}
C {lab_pin.sym} 520 2130 0 0 {name=l358 lab=vss}
C {asap7/wire_load.sym} 780 2100 0 0 {name=Cw_start_down}
C {lab_pin.sym} 780 2070 0 0 {name=l359 lab=start_down}
C {lab_pin.sym} 780 2130 0 0 {name=l360 lab=vss}
C {asap7/wire_load.sym} 1040 2100 0 0 {name=Cw_one_latch}
C {lab_pin.sym} 1040 2070 0 0 {name=l361 lab=one_latch}
C {lab_pin.sym} 1040 2130 0 0 {name=l362 lab=vss}
C {asap7/wire_load.sym} 1300 2100 0 0 {name=Cw_one_top}
C {lab_pin.sym} 1300 2070 0 0 {name=l363 lab=one_top}
C {lab_pin.sym} 1300 2130 0 0 {name=l364 lab=vss}
C {asap7/wire_load.sym} 0 2240 0 0 {name=Cw_one_branch}
C {lab_pin.sym} 0 2210 0 0 {name=l365 lab=one_branch}
C {lab_pin.sym} 0 2270 0 0 {name=l366 lab=vss}
C {asap7/wire_load.sym} 260 2240 0 0 {name=Cw_one_mode}
C {lab_pin.sym} 260 2210 0 0 {name=l367 lab=one_mode}
C {lab_pin.sym} 260 2270 0 0 {name=l368 lab=vss}
C {asap7/wire_load.sym} 520 2240 0 0 {name=Cw_odd_mode}
C {lab_pin.sym} 520 2210 0 0 {name=l369 lab=odd_mode}
C {lab_pin.sym} 520 2270 0 0 {name=l370 lab=vss}
C {asap7/wire_load.sym} 780 2240 0 0 {name=Cw_odd_t}
C {lab_pin.sym} 780 2210 0 0 {name=l371 lab=odd_t}
C {lab_pin.sym} 780 2270 0 0 {name=l372 lab=vss}
C {asap7/wire_load.sym} 1040 2240 0 0 {name=Cw_pull_c}
C {lab_pin.sym} 1040 2210 0 0 {name=l373 lab=pull_c}
C {lab_pin.sym} 1040 2270 0 0 {name=l374 lab=vss}
C {asap7/wire_load.sym} 1300 2240 0 0 {name=Cw_pull_b}
C {lab_pin.sym} 1300 2210 0 0 {name=l375 lab=pull_b}
C {lab_pin.sym} 1300 2270 0 0 {name=l376 lab=vss}
C {asap7/wire_load.sym} 0 2380 0 0 {name=Cw_one_eval}
C {lab_pin.sym} 0 2350 0 0 {name=l377 lab=one_eval}
C {lab_pin.sym} 0 2410 0 0 {name=l378 lab=vss}
C {asap7/wire_load.sym} 260 2380 0 0 {name=Cw_one_up}
C {lab_pin.sym} 260 2350 0 0 {name=l379 lab=one_up}
C {lab_pin.sym} 260 2410 0 0 {name=l380 lab=vss}
C {asap7/wire_load.sym} 520 2380 0 0 {name=Cw_run_one}
C {lab_pin.sym} 520 2350 0 0 {name=l381 lab=run_one}
C {lab_pin.sym} 520 2410 0 0 {name=l382 lab=vss}
C {asap7/wire_load.sym} 780 2380 0 0 {name=Cw_one_hold}
C {lab_pin.sym} 780 2350 0 0 {name=l383 lab=one_hold}
C {lab_pin.sym} 780 2410 0 0 {name=l384 lab=vss}
C {asap7/wire_load.sym} 1040 2380 0 0 {name=Cw_two_latch}
C {lab_pin.sym} 1040 2350 0 0 {name=l385 lab=two_latch}
C {lab_pin.sym} 1040 2410 0 0 {name=l386 lab=vss}
C {asap7/wire_load.sym} 1300 2380 0 0 {name=Cw_two_down}
C {lab_pin.sym} 1300 2350 0 0 {name=l387 lab=two_down}
C {lab_pin.sym} 1300 2410 0 0 {name=l388 lab=vss}
C {asap7/wire_load.sym} 0 2520 0 0 {name=Cw_two_eval}
C {lab_pin.sym} 0 2490 0 0 {name=l389 lab=two_eval}
C {lab_pin.sym} 0 2550 0 0 {name=l390 lab=vss}
C {asap7/wire_load.sym} 260 2520 0 0 {name=Cw_two_up}
C {lab_pin.sym} 260 2490 0 0 {name=l391 lab=two_up}
C {lab_pin.sym} 260 2550 0 0 {name=l392 lab=vss}
C {asap7/wire_load.sym} 520 2520 0 0 {name=Cw_run_twob}
C {lab_pin.sym} 520 2490 0 0 {name=l393 lab=run_twob}
C {lab_pin.sym} 520 2550 0 0 {name=l394 lab=vss}
C {asap7/wire_load.sym} 780 2520 0 0 {name=Cw_two_hold}
C {lab_pin.sym} 780 2490 0 0 {name=l395 lab=two_hold}
C {lab_pin.sym} 780 2550 0 0 {name=l396 lab=vss}
C {asap7/wire_load.sym} 1040 2520 0 0 {name=Cw_run_two}
C {lab_pin.sym} 1040 2490 0 0 {name=l397 lab=run_two}
C {lab_pin.sym} 1040 2550 0 0 {name=l398 lab=vss}
C {asap7/wire_load.sym} 1300 2520 0 0 {name=Cw_three_down}
C {lab_pin.sym} 1300 2490 0 0 {name=l399 lab=three_down}
C {lab_pin.sym} 1300 2550 0 0 {name=l400 lab=vss}
C {asap7/wire_load.sym} 0 2660 0 0 {name=Cw_three_eval}
C {lab_pin.sym} 0 2630 0 0 {name=l401 lab=three_eval}
C {lab_pin.sym} 0 2690 0 0 {name=l402 lab=vss}
C {asap7/wire_load.sym} 260 2660 0 0 {name=Cw_three_up}
C {lab_pin.sym} 260 2630 0 0 {name=l403 lab=three_up}
C {lab_pin.sym} 260 2690 0 0 {name=l404 lab=vss}
C {asap7/wire_load.sym} 520 2660 0 0 {name=Cw_run_three}
C {lab_pin.sym} 520 2630 0 0 {name=l405 lab=run_three}
C {lab_pin.sym} 520 2690 0 0 {name=l406 lab=vss}
C {asap7/wire_load.sym} 780 2660 0 0 {name=Cw_three_hold}
C {lab_pin.sym} 780 2630 0 0 {name=l407 lab=three_hold}
C {lab_pin.sym} 780 2690 0 0 {name=l408 lab=vss}
C {asap7/wire_load.sym} 1040 2660 0 0 {name=Cw_toggle_up}
C {lab_pin.sym} 1040 2630 0 0 {name=l409 lab=toggle_up}
C {lab_pin.sym} 1040 2690 0 0 {name=l410 lab=vss}
C {asap7/wire_load.sym} 1300 2660 0 0 {name=Cw_toggle_latch}
C {lab_pin.sym} 1300 2630 0 0 {name=l411 lab=toggle_latch}
C {lab_pin.sym} 1300 2690 0 0 {name=l412 lab=vss}
C {asap7/wire_load.sym} 0 2800 0 0 {name=Cw_toggle_eval}
C {lab_pin.sym} 0 2770 0 0 {name=l413 lab=toggle_eval}
C {lab_pin.sym} 0 2830 0 0 {name=l414 lab=vss}
C {asap7/wire_load.sym} 260 2800 0 0 {name=Cw_toggle_mid}
C {lab_pin.sym} 260 2770 0 0 {name=l415 lab=toggle_mid}
C {lab_pin.sym} 260 2830 0 0 {name=l416 lab=vss}
C {asap7/wire_load.sym} 520 2800 0 0 {name=Cw_t}
C {lab_pin.sym} 520 2770 0 0 {name=l417 lab=t}
C {lab_pin.sym} 520 2830 0 0 {name=l418 lab=vss}
C {asap7/wire_load.sym} 780 2800 0 0 {name=Cw_toggle_hold}
C {lab_pin.sym} 780 2770 0 0 {name=l419 lab=toggle_hold}
C {lab_pin.sym} 780 2830 0 0 {name=l420 lab=vss}
C {asap7/wire_load.sym} 1040 2800 0 0 {name=Cw_mc_n}
C {lab_pin.sym} 1040 2770 0 0 {name=l421 lab=mc_n}
C {lab_pin.sym} 1040 2830 0 0 {name=l422 lab=vss}
C {asap7/wire_load.sym} 1300 2800 0 0 {name=Cw_mc_a}
C {lab_pin.sym} 1300 2770 0 0 {name=l423 lab=mc_a}
C {lab_pin.sym} 1300 2830 0 0 {name=l424 lab=vss}
C {asap7/wire_load.sym} 0 2940 0 0 {name=Cw_mc_b}
C {lab_pin.sym} 0 2910 0 0 {name=l425 lab=mc_b}
C {lab_pin.sym} 0 2970 0 0 {name=l426 lab=vss}
C {asap7/wire_load.sym} 260 2940 0 0 {name=Cw_mc_c}
C {lab_pin.sym} 260 2910 0 0 {name=l427 lab=mc_c}
C {lab_pin.sym} 260 2970 0 0 {name=l428 lab=vss}
C {asap7/wire_load.sym} 520 2940 0 0 {name=Cw_mc_d}
C {lab_pin.sym} 520 2910 0 0 {name=l429 lab=mc_d}
C {lab_pin.sym} 520 2970 0 0 {name=l430 lab=vss}
C {asap7/wire_load.sym} 780 2940 0 0 {name=Cw_mc_top}
C {lab_pin.sym} 780 2910 0 0 {name=l431 lab=mc_top}
C {lab_pin.sym} 780 2970 0 0 {name=l432 lab=vss}
C {asap7/wire_load.sym} 1040 2940 0 0 {name=Cw_retime_up}
C {lab_pin.sym} 1040 2910 0 0 {name=l433 lab=retime_up}
C {lab_pin.sym} 1040 2970 0 0 {name=l434 lab=vss}
C {asap7/wire_load.sym} 1300 2940 0 0 {name=Cw_retime_latch}
C {lab_pin.sym} 1300 2910 0 0 {name=l435 lab=retime_latch}
C {lab_pin.sym} 1300 2970 0 0 {name=l436 lab=vss}
C {asap7/wire_load.sym} 0 3080 0 0 {name=Cw_retime_eval}
C {lab_pin.sym} 0 3050 0 0 {name=l437 lab=retime_eval}
C {lab_pin.sym} 0 3110 0 0 {name=l438 lab=vss}
C {asap7/wire_load.sym} 260 3080 0 0 {name=Cw_retime_mid}
C {lab_pin.sym} 260 3050 0 0 {name=l439 lab=retime_mid}
C {lab_pin.sym} 260 3110 0 0 {name=l440 lab=vss}
C {asap7/wire_load.sym} 520 3080 0 0 {name=Cw_retimed}
C {lab_pin.sym} 520 3050 0 0 {name=l441 lab=retimed}
C {lab_pin.sym} 520 3110 0 0 {name=l442 lab=vss}
C {asap7/wire_load.sym} 780 3080 0 0 {name=Cw_retime_hold}
C {lab_pin.sym} 780 3050 0 0 {name=l443 lab=retime_hold}
C {lab_pin.sym} 780 3110 0 0 {name=l444 lab=vss}
