v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_23 (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -120 30 0 0 {name=p2 lab=mc}
C {opin.sym} -120 60 0 0 {name=p3 lab=out}
C {iopin.sym} -120 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -120 120 0 0 {name=p5 lab=vss}
T {first stage with swallow nand} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=2 why="nand pull-up, two fins to match the two-high pull-down"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=first_up}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=first}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=2 why="same as N1"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=first_up}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=swallow_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/pfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=2 why="clock switch next to first_latch, in series with the nand pull-up"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=first_latch}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=first_up}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {asap7/nfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=2 why="two-high stack, two fins settle it inside half a cycle at 6.5 GHz"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=first_latch}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=first}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=first_down}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=2 why="same as N4"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=first_down}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=swallow_n}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=1 why="precharge has a whole clock-low phase"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=first_eval}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=2 why="fast evaluation keeps the dip of a held high first short"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=first_eval}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=first_latch}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=first_mid}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
C {asap7/nfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=2 why="same as N7"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=first_mid}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vss}
C {asap7/pfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=2 why="drives the second stage and the nand"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=first}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=first_eval}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vdd}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=1 why="half the evaluation strength keeps that dip shallow"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=first}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=first_hold}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=1 why="same as N10"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=first_hold}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=first_eval}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
T {second stage} 1280 80 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=2 why="two-high pull-up, two fins"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=second_up}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=first}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vdd}
C {asap7/pfet_lvt.sym} 0 280 0 0 {name=N13 l=21n nfin=2 why="same as N12"}
C {lab_pin.sym} 20 250 0 0 {name=l49 lab=second_latch}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 310 0 0 {name=l51 lab=second_up}
C {lab_pin.sym} 20 280 0 0 {name=l52 lab=vdd}
C {asap7/nfet_lvt.sym} 260 280 0 0 {name=N14 l=21n nfin=1 why="single device balances the two-high pull-up"}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=second_latch}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=first}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=vss}
C {asap7/pfet_lvt.sym} 520 280 0 0 {name=N15 l=21n nfin=1 why="precharge has a whole clock-low phase"}
C {lab_pin.sym} 540 250 0 0 {name=l57 lab=second_eval}
C {lab_pin.sym} 500 280 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 540 310 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l60 lab=vdd}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N16 l=21n nfin=2 why="as N7"}
C {lab_pin.sym} 800 250 0 0 {name=l61 lab=second_eval}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=second_latch}
C {lab_pin.sym} 800 310 0 0 {name=l63 lab=second_mid}
C {lab_pin.sym} 800 280 0 0 {name=l64 lab=vss}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N17 l=21n nfin=2 why="as N7"}
C {lab_pin.sym} 1060 250 0 0 {name=l65 lab=second_mid}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1060 310 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l68 lab=vss}
C {asap7/pfet_lvt.sym} 1300 280 0 0 {name=N18 l=21n nfin=2 why="drives twelve counter clock gates and the nand, about 2 fF"}
C {lab_pin.sym} 1320 250 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1280 280 0 0 {name=l70 lab=second_eval}
C {lab_pin.sym} 1320 310 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 280 0 0 {name=l72 lab=vdd}
C {asap7/nfet_lvt.sym} 0 420 0 0 {name=N19 l=21n nfin=2 why="same as N18, out never stays high across an edge so it has no dip to limit"}
C {lab_pin.sym} 20 390 0 0 {name=l73 lab=out}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=second_hold}
C {lab_pin.sym} 20 420 0 0 {name=l76 lab=vss}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N20 l=21n nfin=2 why="same as N19"}
C {lab_pin.sym} 280 390 0 0 {name=l77 lab=second_hold}
C {lab_pin.sym} 240 420 0 0 {name=l78 lab=second_eval}
C {lab_pin.sym} 280 450 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 420 0 0 {name=l80 lab=vss}
T {swallow gate} 500 360 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 520 420 0 0 {name=N21 l=21n nfin=1 why="mc falls a cycle before its next use, one fin"}
C {lab_pin.sym} 540 390 0 0 {name=l81 lab=swallow_n}
C {lab_pin.sym} 500 420 0 0 {name=l82 lab=mc}
C {lab_pin.sym} 540 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=vdd}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N22 l=21n nfin=2 why="rises within the clock-low phase after out falls"}
C {lab_pin.sym} 800 390 0 0 {name=l85 lab=swallow_n}
C {lab_pin.sym} 760 420 0 0 {name=l86 lab=out}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l88 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 420 0 0 {name=N23 l=21n nfin=2 why="falls within the clock-low phase after out rises"}
C {lab_pin.sym} 1060 390 0 0 {name=l89 lab=swallow_n}
C {lab_pin.sym} 1020 420 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1060 450 0 0 {name=l91 lab=swallow_mid}
C {lab_pin.sym} 1060 420 0 0 {name=l92 lab=vss}
C {asap7/nfet_lvt.sym} 1300 420 0 0 {name=N24 l=21n nfin=2 why="same as N23"}
C {lab_pin.sym} 1320 390 0 0 {name=l93 lab=swallow_mid}
C {lab_pin.sym} 1280 420 0 0 {name=l94 lab=mc}
C {lab_pin.sym} 1320 450 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1320 420 0 0 {name=l96 lab=vss}
C {asap7/wire_load.sym} 0 560 0 0 {name=Cw_first_up}
C {lab_pin.sym} 0 530 0 0 {name=l97 lab=first_up}
C {lab_pin.sym} 0 590 0 0 {name=l98 lab=vss}
C {asap7/wire_load.sym} 260 560 0 0 {name=Cw_first_latch}
C {lab_pin.sym} 260 530 0 0 {name=l99 lab=first_latch}
C {lab_pin.sym} 260 590 0 0 {name=l100 lab=vss}
C {asap7/wire_load.sym} 520 560 0 0 {name=Cw_first_down}
C {lab_pin.sym} 520 530 0 0 {name=l101 lab=first_down}
C {lab_pin.sym} 520 590 0 0 {name=l102 lab=vss}
C {asap7/wire_load.sym} 780 560 0 0 {name=Cw_first_eval}
C {lab_pin.sym} 780 530 0 0 {name=l103 lab=first_eval}
C {lab_pin.sym} 780 590 0 0 {name=l104 lab=vss}
C {asap7/wire_load.sym} 1040 560 0 0 {name=Cw_first_mid}
C {lab_pin.sym} 1040 530 0 0 {name=l105 lab=first_mid}
C {lab_pin.sym} 1040 590 0 0 {name=l106 lab=vss}
C {asap7/wire_load.sym} 1300 560 0 0 {name=Cw_first}
C {lab_pin.sym} 1300 530 0 0 {name=l107 lab=first}
C {lab_pin.sym} 1300 590 0 0 {name=l108 lab=vss}
C {asap7/wire_load.sym} 0 700 0 0 {name=Cw_first_hold}
C {lab_pin.sym} 0 670 0 0 {name=l109 lab=first_hold}
C {lab_pin.sym} 0 730 0 0 {name=l110 lab=vss}
C {asap7/wire_load.sym} 260 700 0 0 {name=Cw_second_up}
C {lab_pin.sym} 260 670 0 0 {name=l111 lab=second_up}
C {lab_pin.sym} 260 730 0 0 {name=l112 lab=vss}
C {asap7/wire_load.sym} 520 700 0 0 {name=Cw_second_latch}
C {lab_pin.sym} 520 670 0 0 {name=l113 lab=second_latch}
C {lab_pin.sym} 520 730 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 780 700 0 0 {name=Cw_second_eval}
C {lab_pin.sym} 780 670 0 0 {name=l115 lab=second_eval}
C {lab_pin.sym} 780 730 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_second_mid}
C {lab_pin.sym} 1040 670 0 0 {name=l117 lab=second_mid}
C {lab_pin.sym} 1040 730 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_second_hold}
C {lab_pin.sym} 1300 670 0 0 {name=l119 lab=second_hold}
C {lab_pin.sym} 1300 730 0 0 {name=l120 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_swallow_n}
C {lab_pin.sym} 0 810 0 0 {name=l121 lab=swallow_n}
C {lab_pin.sym} 0 870 0 0 {name=l122 lab=vss}
C {asap7/wire_load.sym} 260 840 0 0 {name=Cw_swallow_mid}
C {lab_pin.sym} 260 810 0 0 {name=l123 lab=swallow_mid}
C {lab_pin.sym} 260 870 0 0 {name=l124 lab=vss}
