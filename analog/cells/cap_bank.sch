v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=p}
C {ipin.sym} -120 30 0 0 {name=p2 lab=n}
C {ipin.sym} -120 60 0 0 {name=p3 lab=b0}
C {ipin.sym} -120 90 0 0 {name=p4 lab=b1}
C {ipin.sym} -120 120 0 0 {name=p5 lab=b2}
C {ipin.sym} -120 150 0 0 {name=p6 lab=b3}
C {ipin.sym} -120 180 0 0 {name=p7 lab=b4}
C {ipin.sym} -120 210 0 0 {name=p8 lab=b5}
C {iopin.sym} -120 240 0 0 {name=p9 lab=vss}
T {fixed} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 0 0 0 0 {name=C13 value=22f why="with about 30 fF of devices and loads puts band 0 at about 7.3 GHz at tt and 4.8 GHz at ss -40 C, fine 0"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {asap7/cap.sym} 260 0 0 0 {name=C14 value=22f why="as C13"}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=n}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
T {bit 0} 500 -60 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 520 0 0 0 {name=C1 value=3.1f why="unit: a band step of 3.5 to 4% of f at 4 GHz tt, 5 to 6% at 4.5 GHz ss"}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=p}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=xp0}
C {asap7/cap.sym} 780 0 0 0 {name=C2 value=3.1f why="as C1"}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=n}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=xn0}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N1 l=21n nfin=6 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=xp0}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=xn0}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {asap7/nfet_lvt.sym} 1300 0 0 0 {name=N2 l=21n nfin=3 why="holds the plate at vss when on"}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=xp0}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=b0}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N3 l=21n nfin=3 why="as N2"}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=xn0}
C {lab_pin.sym} -20 140 0 0 {name=l18 lab=b0}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l20 lab=vss}
T {bit 1} 240 80 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 260 140 0 0 {name=C3 value=6.2f why="2 units"}
C {lab_pin.sym} 260 110 0 0 {name=l21 lab=p}
C {lab_pin.sym} 260 170 0 0 {name=l22 lab=xp1}
C {asap7/cap.sym} 520 140 0 0 {name=C4 value=6.2f why="as C3"}
C {lab_pin.sym} 520 110 0 0 {name=l23 lab=n}
C {lab_pin.sym} 520 170 0 0 {name=l24 lab=xn1}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N4 l=21n nfin=12 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 800 110 0 0 {name=l25 lab=xp1}
C {lab_pin.sym} 760 140 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 800 170 0 0 {name=l27 lab=xn1}
C {lab_pin.sym} 800 140 0 0 {name=l28 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N5 l=21n nfin=6 why="holds the plate at vss when on"}
C {lab_pin.sym} 1060 110 0 0 {name=l29 lab=xp1}
C {lab_pin.sym} 1020 140 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 1060 170 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l32 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N6 l=21n nfin=6 why="as N5"}
C {lab_pin.sym} 1320 110 0 0 {name=l33 lab=xn1}
C {lab_pin.sym} 1280 140 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1320 170 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l36 lab=vss}
T {bit 2} -20 220 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 0 280 0 0 {name=C5 value=12.4f why="4 units"}
C {lab_pin.sym} 0 250 0 0 {name=l37 lab=p}
C {lab_pin.sym} 0 310 0 0 {name=l38 lab=xp2}
C {asap7/cap.sym} 260 280 0 0 {name=C6 value=12.4f why="as C5"}
C {lab_pin.sym} 260 250 0 0 {name=l39 lab=n}
C {lab_pin.sym} 260 310 0 0 {name=l40 lab=xn2}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N7 l=21n nfin=25 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 540 250 0 0 {name=l41 lab=xp2}
C {lab_pin.sym} 500 280 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 540 310 0 0 {name=l43 lab=xn2}
C {lab_pin.sym} 540 280 0 0 {name=l44 lab=vss}
C {asap7/nfet_lvt.sym} 780 280 0 0 {name=N8 l=21n nfin=12 why="holds the plate at vss when on"}
C {lab_pin.sym} 800 250 0 0 {name=l45 lab=xp2}
C {lab_pin.sym} 760 280 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 800 310 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 280 0 0 {name=l48 lab=vss}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N9 l=21n nfin=12 why="as N8"}
C {lab_pin.sym} 1060 250 0 0 {name=l49 lab=xn2}
C {lab_pin.sym} 1020 280 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1060 310 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l52 lab=vss}
T {bit 3} 1280 220 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 1300 280 0 0 {name=C7 value=24.8f why="8 units"}
C {lab_pin.sym} 1300 250 0 0 {name=l53 lab=p}
C {lab_pin.sym} 1300 310 0 0 {name=l54 lab=xp3}
C {asap7/cap.sym} 0 420 0 0 {name=C8 value=24.8f why="as C7"}
C {lab_pin.sym} 0 390 0 0 {name=l55 lab=n}
C {lab_pin.sym} 0 450 0 0 {name=l56 lab=xn3}
C {asap7/nfet_lvt.sym} 260 420 0 0 {name=N10 l=21n nfin=50 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 280 390 0 0 {name=l57 lab=xp3}
C {lab_pin.sym} 240 420 0 0 {name=l58 lab=b3}
C {lab_pin.sym} 280 450 0 0 {name=l59 lab=xn3}
C {lab_pin.sym} 280 420 0 0 {name=l60 lab=vss}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N11 l=21n nfin=25 why="holds the plate at vss when on"}
C {lab_pin.sym} 540 390 0 0 {name=l61 lab=xp3}
C {lab_pin.sym} 500 420 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 540 450 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l64 lab=vss}
C {asap7/nfet_lvt.sym} 780 420 0 0 {name=N12 l=21n nfin=25 why="as N11"}
C {lab_pin.sym} 800 390 0 0 {name=l65 lab=xn3}
C {lab_pin.sym} 760 420 0 0 {name=l66 lab=b3}
C {lab_pin.sym} 800 450 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 800 420 0 0 {name=l68 lab=vss}
T {bit 4} 1020 360 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 1040 420 0 0 {name=C9 value=49.6f why="16 units"}
C {lab_pin.sym} 1040 390 0 0 {name=l69 lab=p}
C {lab_pin.sym} 1040 450 0 0 {name=l70 lab=xp4}
C {asap7/cap.sym} 1300 420 0 0 {name=C10 value=49.6f why="as C9"}
C {lab_pin.sym} 1300 390 0 0 {name=l71 lab=n}
C {lab_pin.sym} 1300 450 0 0 {name=l72 lab=xn4}
C {asap7/nfet_lvt.sym} 0 560 0 0 {name=N13 l=21n nfin=99 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 20 530 0 0 {name=l73 lab=xp4}
C {lab_pin.sym} -20 560 0 0 {name=l74 lab=b4}
C {lab_pin.sym} 20 590 0 0 {name=l75 lab=xn4}
C {lab_pin.sym} 20 560 0 0 {name=l76 lab=vss}
C {asap7/nfet_lvt.sym} 260 560 0 0 {name=N14 l=21n nfin=50 why="holds the plate at vss when on"}
C {lab_pin.sym} 280 530 0 0 {name=l77 lab=xp4}
C {lab_pin.sym} 240 560 0 0 {name=l78 lab=b4}
C {lab_pin.sym} 280 590 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 560 0 0 {name=l80 lab=vss}
C {asap7/nfet_lvt.sym} 520 560 0 0 {name=N15 l=21n nfin=50 why="as N14"}
C {lab_pin.sym} 540 530 0 0 {name=l81 lab=xn4}
C {lab_pin.sym} 500 560 0 0 {name=l82 lab=b4}
C {lab_pin.sym} 540 590 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l84 lab=vss}
T {bit 5} 760 500 0 0 0.25 0.25 {layer=4}
C {asap7/cap.sym} 780 560 0 0 {name=C11 value=99.2f why="32 units"}
C {lab_pin.sym} 780 530 0 0 {name=l85 lab=p}
C {lab_pin.sym} 780 590 0 0 {name=l86 lab=xp5}
C {asap7/cap.sym} 1040 560 0 0 {name=C12 value=99.2f why="as C11"}
C {lab_pin.sym} 1040 530 0 0 {name=l87 lab=n}
C {lab_pin.sym} 1040 590 0 0 {name=l88 lab=xn5}
C {asap7/nfet_lvt.sym} 1300 560 0 0 {name=N16 l=21n nfin=198 why="two fins a fF, Q above 30 at 4 GHz"}
C {lab_pin.sym} 1320 530 0 0 {name=l89 lab=xp5}
C {lab_pin.sym} 1280 560 0 0 {name=l90 lab=b5}
C {lab_pin.sym} 1320 590 0 0 {name=l91 lab=xn5}
C {lab_pin.sym} 1320 560 0 0 {name=l92 lab=vss}
C {asap7/nfet_lvt.sym} 0 700 0 0 {name=N17 l=21n nfin=99 why="holds the plate at vss when on"}
C {lab_pin.sym} 20 670 0 0 {name=l93 lab=xp5}
C {lab_pin.sym} -20 700 0 0 {name=l94 lab=b5}
C {lab_pin.sym} 20 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l96 lab=vss}
C {asap7/nfet_lvt.sym} 260 700 0 0 {name=N18 l=21n nfin=99 why="as N17"}
C {lab_pin.sym} 280 670 0 0 {name=l97 lab=xn5}
C {lab_pin.sym} 240 700 0 0 {name=l98 lab=b5}
C {lab_pin.sym} 280 730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l100 lab=vss}
C {asap7/wire_load.sym} 520 700 0 0 {name=Cw_xp0}
C {lab_pin.sym} 520 670 0 0 {name=l101 lab=xp0}
C {lab_pin.sym} 520 730 0 0 {name=l102 lab=vss}
C {asap7/wire_load.sym} 780 700 0 0 {name=Cw_xn0}
C {lab_pin.sym} 780 670 0 0 {name=l103 lab=xn0}
C {lab_pin.sym} 780 730 0 0 {name=l104 lab=vss}
C {asap7/wire_load.sym} 1040 700 0 0 {name=Cw_xp1}
C {lab_pin.sym} 1040 670 0 0 {name=l105 lab=xp1}
C {lab_pin.sym} 1040 730 0 0 {name=l106 lab=vss}
C {asap7/wire_load.sym} 1300 700 0 0 {name=Cw_xn1}
C {lab_pin.sym} 1300 670 0 0 {name=l107 lab=xn1}
C {lab_pin.sym} 1300 730 0 0 {name=l108 lab=vss}
C {asap7/wire_load.sym} 0 840 0 0 {name=Cw_xp2}
C {lab_pin.sym} 0 810 0 0 {name=l109 lab=xp2}
C {lab_pin.sym} 0 870 0 0 {name=l110 lab=vss}
C {asap7/wire_load.sym} 260 840 0 0 {name=Cw_xn2}
C {lab_pin.sym} 260 810 0 0 {name=l111 lab=xn2}
C {lab_pin.sym} 260 870 0 0 {name=l112 lab=vss}
C {asap7/wire_load.sym} 520 840 0 0 {name=Cw_xp3}
C {lab_pin.sym} 520 810 0 0 {name=l113 lab=xp3}
C {lab_pin.sym} 520 870 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 780 840 0 0 {name=Cw_xn3}
C {lab_pin.sym} 780 810 0 0 {name=l115 lab=xn3}
C {lab_pin.sym} 780 870 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 1040 840 0 0 {name=Cw_xp4}
C {lab_pin.sym} 1040 810 0 0 {name=l117 lab=xp4}
C {lab_pin.sym} 1040 870 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 1300 840 0 0 {name=Cw_xn4}
C {lab_pin.sym} 1300 810 0 0 {name=l119 lab=xn4}
C {lab_pin.sym} 1300 870 0 0 {name=l120 lab=vss}
C {asap7/wire_load.sym} 0 980 0 0 {name=Cw_xp5}
C {lab_pin.sym} 0 950 0 0 {name=l121 lab=xp5}
C {lab_pin.sym} 0 1010 0 0 {name=l122 lab=vss}
C {asap7/wire_load.sym} 260 980 0 0 {name=Cw_xn5}
C {lab_pin.sym} 260 950 0 0 {name=l123 lab=xn5}
C {lab_pin.sym} 260 1010 0 0 {name=l124 lab=vss}
C {asap7/res.sym} 0 1120 0 0 {name=R1 value=645.2k why="parks the plate at the tank's common mode while bit 0 is off, 2 ns with C1 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 0 1090 0 0 {name=l200 lab=p}
C {lab_pin.sym} 0 1150 0 0 {name=l201 lab=xp0}
C {asap7/res.sym} 260 1120 0 0 {name=R2 value=645.2k why="as R1"}
C {lab_pin.sym} 260 1090 0 0 {name=l202 lab=n}
C {lab_pin.sym} 260 1150 0 0 {name=l203 lab=xn0}
C {asap7/res.sym} 520 1120 0 0 {name=R3 value=322.6k why="parks the plate at the tank's common mode while bit 1 is off, 2 ns with C3 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 520 1090 0 0 {name=l204 lab=p}
C {lab_pin.sym} 520 1150 0 0 {name=l205 lab=xp1}
C {asap7/res.sym} 780 1120 0 0 {name=R4 value=322.6k why="as R3"}
C {lab_pin.sym} 780 1090 0 0 {name=l206 lab=n}
C {lab_pin.sym} 780 1150 0 0 {name=l207 lab=xn1}
C {asap7/res.sym} 1040 1120 0 0 {name=R5 value=161.3k why="parks the plate at the tank's common mode while bit 2 is off, 2 ns with C5 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 1040 1090 0 0 {name=l208 lab=p}
C {lab_pin.sym} 1040 1150 0 0 {name=l209 lab=xp2}
C {asap7/res.sym} 1300 1120 0 0 {name=R6 value=161.3k why="as R5"}
C {lab_pin.sym} 1300 1090 0 0 {name=l210 lab=n}
C {lab_pin.sym} 1300 1150 0 0 {name=l211 lab=xn2}
C {asap7/res.sym} 0 1260 0 0 {name=R7 value=80.65k why="parks the plate at the tank's common mode while bit 3 is off, 2 ns with C7 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 0 1230 0 0 {name=l212 lab=p}
C {lab_pin.sym} 0 1290 0 0 {name=l213 lab=xp3}
C {asap7/res.sym} 260 1260 0 0 {name=R8 value=80.65k why="as R7"}
C {lab_pin.sym} 260 1230 0 0 {name=l214 lab=n}
C {lab_pin.sym} 260 1290 0 0 {name=l215 lab=xn3}
C {asap7/res.sym} 520 1260 0 0 {name=R9 value=40.32k why="parks the plate at the tank's common mode while bit 4 is off, 2 ns with C9 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 520 1230 0 0 {name=l216 lab=p}
C {lab_pin.sym} 520 1290 0 0 {name=l217 lab=xp4}
C {asap7/res.sym} 780 1260 0 0 {name=R10 value=40.32k why="as R9"}
C {lab_pin.sym} 780 1230 0 0 {name=l218 lab=n}
C {lab_pin.sym} 780 1290 0 0 {name=l219 lab=xn4}
C {asap7/res.sym} 1040 1260 0 0 {name=R11 value=20.16k why="parks the plate at the tank's common mode while bit 5 is off, 2 ns with C11 so a re-band settles within the budget; Q about 50 at 4 GHz while on"}
C {lab_pin.sym} 1040 1230 0 0 {name=l220 lab=p}
C {lab_pin.sym} 1040 1290 0 0 {name=l221 lab=xp5}
C {asap7/res.sym} 1300 1260 0 0 {name=R12 value=20.16k why="as R11"}
C {lab_pin.sym} 1300 1230 0 0 {name=l222 lab=n}
C {lab_pin.sym} 1300 1290 0 0 {name=l223 lab=xn5}
