v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm (edit here)} -60 -200 0 0 0.3 0.3 {}
T {enable} 40 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 100 60 2 1 {name=Nen2 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/nfet_lvt.sym} 100 140 0 0 {name=Nen1 l=21n nfin=1 why="logic level, minimum size"}
N 120 0 120 30 {}
N 120 90 120 110 {lab=enb}
N 120 170 120 1520 {}
C {lab_pin.sym} 120 60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 140 0 1 {name=l2 lab=vss}
N 80 60 60 60 {lab=en}
N 60 60 60 140 {lab=en}
N 60 140 80 140 {lab=en}
C {ipin.sym} 0 100 2 0 {name=p1 lab=en}
N 0 100 60 100 {lab=en}
C {lab_pin.sym} 120 100 0 1 {name=l3 lab=enb}
N 120 100 180 100 {lab=enb}
T {constant-gm core} 600 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 700 60 0 0 {name=R7 value=3k why="degeneration, as R8"}
C {asap7/pfet_lvt.sym} 720 140 2 0 {name=Npb0 l=21n nfin=256 why="core mirror output into the diode stack; a stack of eight (as Npa0)"}
N 700 90 700 110 {}
C {asap7/pfet_lvt.sym} 720 220 2 0 {name=Npb1 l=21n nfin=256 why="as Npb0"}
N 700 170 700 190 {}
C {asap7/pfet_lvt.sym} 720 300 2 0 {name=Npb2 l=21n nfin=256 why="as Npb0"}
N 700 250 700 270 {}
C {asap7/pfet_lvt.sym} 720 380 2 0 {name=Npb3 l=21n nfin=256 why="as Npb0"}
N 700 330 700 350 {}
C {asap7/pfet_lvt.sym} 720 460 2 0 {name=Npb4 l=21n nfin=256 why="as Npb0"}
N 700 410 700 430 {}
C {asap7/pfet_lvt.sym} 720 540 2 0 {name=Npb5 l=21n nfin=256 why="as Npb0"}
N 700 490 700 510 {}
C {asap7/pfet_lvt.sym} 720 620 2 0 {name=Npb6 l=21n nfin=256 why="as Npb0"}
N 700 570 700 590 {}
C {asap7/pfet_lvt.sym} 720 700 2 0 {name=Npb7 l=21n nfin=256 why="as Npb0"}
N 700 650 700 670 {}
C {asap7/nfet_lvt.sym} 720 780 0 1 {name=Nnb0 l=21n nfin=16 why="core diode, a stack of four in weak inversion like the amplifier's inputs"}
N 700 730 700 750 {}
C {asap7/nfet_lvt.sym} 720 860 0 1 {name=Nnb1 l=21n nfin=16 why="as Nnb0"}
N 700 810 700 830 {}
C {asap7/nfet_lvt.sym} 720 940 0 1 {name=Nnb2 l=21n nfin=16 why="as Nnb0"}
N 700 890 700 910 {}
C {asap7/nfet_lvt.sym} 720 1020 0 1 {name=Nnb3 l=21n nfin=16 why="as Nnb0"}
N 700 970 700 990 {}
N 700 0 700 30 {}
N 700 1050 700 1520 {}
C {asap7/res.sym} 1100 60 0 0 {name=R8 value=3k why="degeneration of the mirror; raises its output resistance about 1.5 times"}
C {asap7/pfet_lvt.sym} 1080 140 2 1 {name=Npa0 l=21n nfin=256 why="core mirror diode; a stack of eight so the mirror ratio moves about 0.1 of itself per volt of vdd"}
N 1100 90 1100 110 {}
C {asap7/pfet_lvt.sym} 1080 220 2 1 {name=Npa1 l=21n nfin=256 why="as Npa0"}
N 1100 170 1100 190 {}
C {asap7/pfet_lvt.sym} 1080 300 2 1 {name=Npa2 l=21n nfin=256 why="as Npa0"}
N 1100 250 1100 270 {}
C {asap7/pfet_lvt.sym} 1080 380 2 1 {name=Npa3 l=21n nfin=256 why="as Npa0"}
N 1100 330 1100 350 {}
C {asap7/pfet_lvt.sym} 1080 460 2 1 {name=Npa4 l=21n nfin=256 why="as Npa0"}
N 1100 410 1100 430 {}
C {asap7/pfet_lvt.sym} 1080 540 2 1 {name=Npa5 l=21n nfin=256 why="as Npa0"}
N 1100 490 1100 510 {}
C {asap7/pfet_lvt.sym} 1080 620 2 1 {name=Npa6 l=21n nfin=256 why="as Npa0"}
N 1100 570 1100 590 {}
C {asap7/pfet_lvt.sym} 1080 700 2 1 {name=Npa7 l=21n nfin=256 why="as Npa0"}
N 1100 650 1100 670 {}
C {asap7/nfet_lvt.sym} 1080 780 0 0 {name=Nna0 l=21n nfin=1024 why="wide side, 32 times the diode stack in W/L, so R6 carries 75 to 130 mV; eight in series for a low drain-voltage sensitivity"}
N 1100 730 1100 750 {}
C {asap7/nfet_lvt.sym} 1080 860 0 0 {name=Nna1 l=21n nfin=1024 why="as Nna0"}
N 1100 810 1100 830 {}
C {asap7/nfet_lvt.sym} 1080 940 0 0 {name=Nna2 l=21n nfin=1024 why="as Nna0"}
N 1100 890 1100 910 {}
C {asap7/nfet_lvt.sym} 1080 1020 0 0 {name=Nna3 l=21n nfin=1024 why="as Nna0"}
N 1100 970 1100 990 {}
C {asap7/nfet_lvt.sym} 1080 1100 0 0 {name=Nna4 l=21n nfin=1024 why="as Nna0"}
N 1100 1050 1100 1070 {}
C {asap7/nfet_lvt.sym} 1080 1180 0 0 {name=Nna5 l=21n nfin=1024 why="as Nna0"}
N 1100 1130 1100 1150 {}
C {asap7/nfet_lvt.sym} 1080 1260 0 0 {name=Nna6 l=21n nfin=1024 why="as Nna0"}
N 1100 1210 1100 1230 {}
C {asap7/nfet_lvt.sym} 1080 1340 0 0 {name=Nna7 l=21n nfin=1024 why="as Nna0"}
N 1100 1290 1100 1310 {}
C {asap7/res.sym} 1100 1420 0 0 {name=R6 value=2.7k why="sets gm of the diode stack to about ln(32)/R6 and the core current to about 25 uA at tt"}
N 1100 1370 1100 1390 {}
N 1100 0 1100 30 {}
N 1100 1450 1100 1520 {}
C {lab_pin.sym} 700 100 0 1 {name=l4 lab=k1}
C {lab_pin.sym} 1100 100 0 1 {name=l5 lab=k2}
C {lab_pin.sym} 700 180 0 1 {name=l6 lab=kb1}
C {lab_pin.sym} 700 260 0 1 {name=l7 lab=kb2}
C {lab_pin.sym} 700 340 0 1 {name=l8 lab=kb3}
C {lab_pin.sym} 700 420 0 1 {name=l9 lab=kb4}
C {lab_pin.sym} 700 500 0 1 {name=l10 lab=kb5}
C {lab_pin.sym} 700 580 0 1 {name=l11 lab=kb6}
C {lab_pin.sym} 700 660 0 1 {name=l12 lab=kb7}
C {lab_pin.sym} 1100 180 0 1 {name=l13 lab=ka1}
C {lab_pin.sym} 1100 260 0 1 {name=l14 lab=ka2}
C {lab_pin.sym} 1100 340 0 1 {name=l15 lab=ka3}
C {lab_pin.sym} 1100 420 0 1 {name=l16 lab=ka4}
C {lab_pin.sym} 1100 500 0 1 {name=l17 lab=ka5}
C {lab_pin.sym} 1100 580 0 1 {name=l18 lab=ka6}
C {lab_pin.sym} 1100 660 0 1 {name=l19 lab=ka7}
C {lab_pin.sym} 700 820 0 1 {name=l20 lab=mb1}
C {lab_pin.sym} 700 900 0 1 {name=l21 lab=mb2}
C {lab_pin.sym} 700 980 0 1 {name=l22 lab=mb3}
C {lab_pin.sym} 1100 820 0 1 {name=l23 lab=ma1}
C {lab_pin.sym} 1100 900 0 1 {name=l24 lab=ma2}
C {lab_pin.sym} 1100 980 0 1 {name=l25 lab=ma3}
C {lab_pin.sym} 1100 1060 0 1 {name=l26 lab=ma4}
C {lab_pin.sym} 1100 1140 0 1 {name=l27 lab=ma5}
C {lab_pin.sym} 1100 1220 0 1 {name=l28 lab=ma6}
C {lab_pin.sym} 1100 1300 0 1 {name=l29 lab=ma7}
C {lab_pin.sym} 700 140 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 700 380 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 700 460 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 700 540 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 700 620 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 700 700 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 140 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1100 220 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1100 300 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1100 380 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 460 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1100 540 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 620 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1100 700 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 700 780 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 700 860 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 700 940 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 700 1020 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1100 860 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 940 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1100 1020 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1100 1100 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1100 1180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 1260 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1100 1340 0 1 {name=l57 lab=vss}
N 740 140 900 140 {lab=pg}
N 900 140 1060 140 {lab=pg}
N 740 220 900 220 {lab=pg}
N 900 220 1060 220 {lab=pg}
N 740 300 900 300 {lab=pg}
N 900 300 1060 300 {lab=pg}
N 740 380 900 380 {lab=pg}
N 900 380 1060 380 {lab=pg}
N 740 460 900 460 {lab=pg}
N 900 460 1060 460 {lab=pg}
N 740 540 900 540 {lab=pg}
N 900 540 1060 540 {lab=pg}
N 740 620 900 620 {lab=pg}
N 900 620 1060 620 {lab=pg}
N 740 700 900 700 {lab=pg}
N 900 700 1060 700 {lab=pg}
N 900 140 900 220 {lab=pg}
N 900 220 900 300 {lab=pg}
N 900 300 900 380 {lab=pg}
N 900 380 900 460 {lab=pg}
N 900 460 900 540 {lab=pg}
N 900 540 900 620 {lab=pg}
N 900 620 900 700 {lab=pg}
N 900 700 900 740 {lab=pg}
N 900 740 1100 740 {lab=pg}
C {lab_pin.sym} 1100 740 0 1 {name=l58 lab=pg}
N 740 780 880 780 {lab=ng}
N 740 860 880 860 {lab=ng}
N 740 940 880 940 {lab=ng}
N 740 1020 880 1020 {lab=ng}
N 1060 780 920 780 {lab=ng}
N 1060 860 920 860 {lab=ng}
N 1060 940 920 940 {lab=ng}
N 1060 1020 920 1020 {lab=ng}
N 1060 1100 920 1100 {lab=ng}
N 1060 1180 920 1180 {lab=ng}
N 1060 1260 920 1260 {lab=ng}
N 1060 1340 920 1340 {lab=ng}
N 880 780 880 860 {lab=ng}
N 880 860 880 940 {lab=ng}
N 880 940 880 1020 {lab=ng}
N 920 780 920 860 {lab=ng}
N 920 860 920 940 {lab=ng}
N 920 940 920 1020 {lab=ng}
N 920 1020 920 1100 {lab=ng}
N 920 1100 920 1180 {lab=ng}
N 920 1180 920 1260 {lab=ng}
N 920 1260 920 1340 {lab=ng}
N 880 780 920 780 {lab=ng}
N 700 740 860 740 {lab=ng}
N 860 740 860 780 {lab=ng}
N 860 780 880 780 {lab=ng}
C {lab_pin.sym} 700 740 0 0 {name=l59 lab=ng}
C {lab_pin.sym} 1100 1380 0 1 {name=l60 lab=r6}
T {reference: vref = V(R6) + Vsg of the PMOS diode pair} 1440 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 1500 60 0 0 {name=R9 value=1.5k why="as R8, for twice the current"}
C {asap7/pfet_lvt.sym} 1520 140 2 0 {name=Npc0 l=21n nfin=512 why="copy of the core current times two into the reference pair; a stack of four"}
N 1500 90 1500 110 {}
C {asap7/pfet_lvt.sym} 1520 220 2 0 {name=Npc1 l=21n nfin=512 why="as Npc0"}
N 1500 170 1500 190 {}
C {asap7/pfet_lvt.sym} 1520 300 2 0 {name=Npc2 l=21n nfin=512 why="as Npc0"}
N 1500 250 1500 270 {}
C {asap7/pfet_lvt.sym} 1520 380 2 0 {name=Npc3 l=21n nfin=512 why="as Npc0"}
N 1500 330 1500 350 {}
C {asap7/pfet_lvt.sym} 1520 460 2 0 {name=Nnc0 l=21n nfin=256 why="PMOS diode pair at about 0.2 uA a fin: its Vsg falls with temperature against the rise of V(R6)"}
N 1500 410 1500 430 {}
C {asap7/pfet_lvt.sym} 1520 540 2 0 {name=Nnc1 l=21n nfin=256 why="as Nnc0"}
N 1500 490 1500 510 {}
N 1500 0 1500 30 {}
N 1500 570 1500 600 {lab=r6}
C {lab_pin.sym} 1500 600 0 1 {name=l61 lab=r6}
C {lab_pin.sym} 1500 100 0 1 {name=l62 lab=k3}
C {lab_pin.sym} 1500 180 0 1 {name=l63 lab=kc1}
C {lab_pin.sym} 1500 260 0 1 {name=l64 lab=kc2}
C {lab_pin.sym} 1500 340 0 1 {name=l65 lab=kc3}
C {lab_pin.sym} 1500 500 0 1 {name=l66 lab=mc1}
C {lab_pin.sym} 1500 140 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1500 220 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1500 300 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1500 380 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1500 460 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1500 540 0 0 {name=l72 lab=vdd}
N 1540 140 1560 140 {lab=pg}
N 1540 220 1560 220 {lab=pg}
N 1540 300 1560 300 {lab=pg}
N 1540 380 1560 380 {lab=pg}
N 1560 120 1560 140 {lab=pg}
N 1560 140 1560 220 {lab=pg}
N 1560 220 1560 300 {lab=pg}
N 1560 300 1560 380 {lab=pg}
C {lab_pin.sym} 1560 120 0 1 {name=l73 lab=pg}
N 1540 460 1560 460 {lab=r6}
N 1540 540 1560 540 {lab=r6}
N 1560 460 1560 540 {lab=r6}
N 1560 540 1560 600 {lab=r6}
N 1560 600 1500 600 {lab=r6}
C {lab_pin.sym} 1500 420 0 0 {name=l74 lab=vref}
C {opin.sym} 1380 420 0 0 {name=p2 lab=vref}
N 1380 420 1500 420 {lab=vref}
T {NMOS bias line} 1840 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 1900 60 0 0 {name=R10 value=3k why="as R8"}
C {asap7/pfet_lvt.sym} 1920 140 2 0 {name=Npl0 l=21n nfin=256 why="copy of the core current into the line diode; a stack of four"}
N 1900 90 1900 110 {}
C {asap7/pfet_lvt.sym} 1920 220 2 0 {name=Npl1 l=21n nfin=256 why="as Npl0"}
N 1900 170 1900 190 {}
C {asap7/pfet_lvt.sym} 1920 300 2 0 {name=Npl2 l=21n nfin=256 why="as Npl0"}
N 1900 250 1900 270 {}
C {asap7/pfet_lvt.sym} 1920 380 2 0 {name=Npl3 l=21n nfin=256 why="as Npl0"}
N 1900 330 1900 350 {}
C {asap7/nfet_lvt.sym} 1920 460 0 1 {name=Nnl l=21n nfin=4 why="line diode at 4 uA a fin, out of weak inversion like the amplifier tail that copies it"}
N 1900 410 1900 430 {}
N 1900 0 1900 30 {}
N 1900 490 1900 1520 {}
C {lab_pin.sym} 1900 100 0 1 {name=l75 lab=k4}
C {lab_pin.sym} 1900 180 0 1 {name=l76 lab=kl1}
C {lab_pin.sym} 1900 260 0 1 {name=l77 lab=kl2}
C {lab_pin.sym} 1900 340 0 1 {name=l78 lab=kl3}
C {lab_pin.sym} 1900 140 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1900 220 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1900 300 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1900 380 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1900 460 0 0 {name=l83 lab=vss}
N 1940 140 1960 140 {lab=pg}
N 1940 220 1960 220 {lab=pg}
N 1940 300 1960 300 {lab=pg}
N 1940 380 1960 380 {lab=pg}
N 1960 120 1960 140 {lab=pg}
N 1960 140 1960 220 {lab=pg}
N 1960 220 1960 300 {lab=pg}
N 1960 300 1960 380 {lab=pg}
C {lab_pin.sym} 1960 120 0 1 {name=l84 lab=pg}
N 1940 460 1960 460 {lab=ibias_n}
N 1960 460 1960 420 {lab=ibias_n}
N 1960 420 1900 420 {lab=ibias_n}
C {opin.sym} 2100 420 0 0 {name=p3 lab=ibias_n}
N 1960 420 2100 420 {lab=ibias_n}
T {start-up} 2240 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 2300 60 0 0 {name=Rst value=67.5k why="pull-up from en, about a third of the diode-stack current, so a disabled cell draws nothing here"}
C {asap7/nfet_lvt.sym} 2280 140 0 0 {name=Nst10 l=21n nfin=16 why="copy of the diode stack: pulls st1 low once the core carries more than about a third of its current"}
N 2300 90 2300 110 {}
C {asap7/nfet_lvt.sym} 2280 220 0 0 {name=Nst11 l=21n nfin=16 why="as Nst10"}
N 2300 170 2300 190 {}
C {asap7/nfet_lvt.sym} 2280 300 0 0 {name=Nst12 l=21n nfin=16 why="as Nst10"}
N 2300 250 2300 270 {}
C {asap7/nfet_lvt.sym} 2280 380 0 0 {name=Nst13 l=21n nfin=16 why="as Nst10"}
N 2300 330 2300 350 {}
C {lab_pin.sym} 2300 20 0 1 {name=l85 lab=en}
N 2300 20 2300 30 {lab=en}
N 2300 410 2300 1520 {}
C {lab_pin.sym} 2300 100 0 1 {name=l86 lab=st1}
C {lab_pin.sym} 2300 180 0 1 {name=l87 lab=ms1}
C {lab_pin.sym} 2300 260 0 1 {name=l88 lab=ms2}
C {lab_pin.sym} 2300 340 0 1 {name=l89 lab=ms3}
C {lab_pin.sym} 2300 140 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2300 220 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2300 300 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2300 380 0 1 {name=l93 lab=vss}
N 2260 140 2240 140 {lab=ng}
N 2260 220 2240 220 {lab=ng}
N 2260 300 2240 300 {lab=ng}
N 2260 380 2240 380 {lab=ng}
N 2240 120 2240 140 {lab=ng}
N 2240 140 2240 220 {lab=ng}
N 2240 220 2240 300 {lab=ng}
N 2240 300 2240 380 {lab=ng}
C {lab_pin.sym} 2240 120 0 0 {name=l94 lab=ng}
C {asap7/pfet_lvt.sym} 2580 60 2 1 {name=Nsi2 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/nfet_lvt.sym} 2580 140 0 0 {name=Nsi1 l=21n nfin=1 why="logic level, minimum size"}
N 2600 0 2600 30 {}
N 2600 90 2600 110 {lab=st1b}
N 2600 170 2600 1520 {}
C {lab_pin.sym} 2600 60 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2600 140 0 1 {name=l96 lab=vss}
N 2560 60 2540 60 {lab=st1}
N 2540 60 2540 140 {lab=st1}
N 2540 140 2560 140 {lab=st1}
C {lab_pin.sym} 2540 100 0 0 {name=l97 lab=st1}
C {lab_pin.sym} 2600 100 0 1 {name=l98 lab=st1b}
C {asap7/pfet_lvt.sym} 2820 60 2 1 {name=Nsi4 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/nfet_lvt.sym} 2820 140 0 0 {name=Nsi3 l=21n nfin=1 why="logic level, minimum size"}
N 2840 0 2840 30 {}
N 2840 90 2840 110 {lab=st}
N 2840 170 2840 1520 {}
C {lab_pin.sym} 2840 60 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2840 140 0 1 {name=l100 lab=vss}
N 2800 60 2780 60 {lab=st1b}
N 2780 60 2780 140 {lab=st1b}
N 2780 140 2800 140 {lab=st1b}
C {lab_pin.sym} 2780 100 0 0 {name=l101 lab=st1b}
C {lab_pin.sym} 2840 100 0 1 {name=l102 lab=st}
C {asap7/nfet_lvt.sym} 3180 60 0 0 {name=Nst20 l=21n nfin=1 why="kicks the core's PMOS line while st is high; two in series so the kick stays near the core current"}
C {asap7/nfet_lvt.sym} 3180 140 0 0 {name=Nst21 l=21n nfin=1 why="as Nst20"}
N 3200 90 3200 110 {}
C {lab_pin.sym} 3200 20 0 1 {name=l103 lab=pg}
N 3200 20 3200 30 {lab=pg}
N 3200 170 3200 1520 {}
C {lab_pin.sym} 3200 100 0 1 {name=l104 lab=mt1}
C {lab_pin.sym} 3200 60 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3200 140 0 1 {name=l106 lab=vss}
N 3160 60 3140 60 {lab=st}
N 3160 140 3140 140 {lab=st}
N 3140 40 3140 60 {lab=st}
N 3140 60 3140 140 {lab=st}
C {lab_pin.sym} 3140 40 0 0 {name=l107 lab=st}
T {disable} 3440 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 3480 60 2 1 {name=Ndis1 l=21n nfin=1 why="holds the core's PMOS line at vdd while disabled"}
N 3500 0 3500 30 {}
C {lab_pin.sym} 3500 90 0 1 {name=l108 lab=pg}
C {lab_pin.sym} 3460 60 0 0 {name=l109 lab=en}
C {lab_pin.sym} 3500 60 0 1 {name=l110 lab=vdd}
C {asap7/nfet_lvt.sym} 3720 140 0 0 {name=Ndis2 l=21n nfin=1 why="holds the diode stack at vss while disabled"}
C {lab_pin.sym} 3740 110 0 1 {name=l111 lab=ng}
N 3740 170 3740 1520 {}
C {lab_pin.sym} 3700 140 0 0 {name=l112 lab=enb}
C {lab_pin.sym} 3740 140 0 1 {name=l113 lab=vss}
C {asap7/nfet_lvt.sym} 3960 140 0 0 {name=Ndis3 l=21n nfin=1 why="holds the NMOS line at vss while disabled"}
C {lab_pin.sym} 3980 110 0 1 {name=l114 lab=ibias_n}
N 3980 170 3980 1520 {}
C {lab_pin.sym} 3940 140 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 3980 140 0 1 {name=l116 lab=vss}
T {wire loads} 40 1640 0 0 0.25 0.25 {layer=4}
C {asap7/wire_load.sym} 60 1740 0 0 {name=Cw_enb}
C {lab_pin.sym} 60 1710 0 0 {name=l117 lab=enb}
N 60 1770 60 1800 {}
C {asap7/wire_load.sym} 140 1740 0 0 {name=Cw_k1}
C {lab_pin.sym} 140 1710 0 0 {name=l118 lab=k1}
N 140 1770 140 1800 {}
C {asap7/wire_load.sym} 220 1740 0 0 {name=Cw_k2}
C {lab_pin.sym} 220 1710 0 0 {name=l119 lab=k2}
N 220 1770 220 1800 {}
C {asap7/wire_load.sym} 300 1740 0 0 {name=Cw_kb1}
C {lab_pin.sym} 300 1710 0 0 {name=l120 lab=kb1}
N 300 1770 300 1800 {}
C {asap7/wire_load.sym} 380 1740 0 0 {name=Cw_kb2}
C {lab_pin.sym} 380 1710 0 0 {name=l121 lab=kb2}
N 380 1770 380 1800 {}
C {asap7/wire_load.sym} 460 1740 0 0 {name=Cw_kb3}
C {lab_pin.sym} 460 1710 0 0 {name=l122 lab=kb3}
N 460 1770 460 1800 {}
C {asap7/wire_load.sym} 540 1740 0 0 {name=Cw_kb4}
C {lab_pin.sym} 540 1710 0 0 {name=l123 lab=kb4}
N 540 1770 540 1800 {}
C {asap7/wire_load.sym} 620 1740 0 0 {name=Cw_kb5}
C {lab_pin.sym} 620 1710 0 0 {name=l124 lab=kb5}
N 620 1770 620 1800 {}
C {asap7/wire_load.sym} 700 1740 0 0 {name=Cw_kb6}
C {lab_pin.sym} 700 1710 0 0 {name=l125 lab=kb6}
N 700 1770 700 1800 {}
C {asap7/wire_load.sym} 780 1740 0 0 {name=Cw_kb7}
C {lab_pin.sym} 780 1710 0 0 {name=l126 lab=kb7}
N 780 1770 780 1800 {}
C {asap7/wire_load.sym} 860 1740 0 0 {name=Cw_ka1}
C {lab_pin.sym} 860 1710 0 0 {name=l127 lab=ka1}
N 860 1770 860 1800 {}
C {asap7/wire_load.sym} 940 1740 0 0 {name=Cw_ka2}
C {lab_pin.sym} 940 1710 0 0 {name=l128 lab=ka2}
N 940 1770 940 1800 {}
C {asap7/wire_load.sym} 1020 1740 0 0 {name=Cw_ka3}
C {lab_pin.sym} 1020 1710 0 0 {name=l129 lab=ka3}
N 1020 1770 1020 1800 {}
C {asap7/wire_load.sym} 1100 1740 0 0 {name=Cw_ka4}
C {lab_pin.sym} 1100 1710 0 0 {name=l130 lab=ka4}
N 1100 1770 1100 1800 {}
C {asap7/wire_load.sym} 1180 1740 0 0 {name=Cw_ka5}
C {lab_pin.sym} 1180 1710 0 0 {name=l131 lab=ka5}
N 1180 1770 1180 1800 {}
C {asap7/wire_load.sym} 1260 1740 0 0 {name=Cw_ka6}
C {lab_pin.sym} 1260 1710 0 0 {name=l132 lab=ka6}
N 1260 1770 1260 1800 {}
C {asap7/wire_load.sym} 1340 1740 0 0 {name=Cw_ka7}
C {lab_pin.sym} 1340 1710 0 0 {name=l133 lab=ka7}
N 1340 1770 1340 1800 {}
C {asap7/wire_load.sym} 1420 1740 0 0 {name=Cw_mb1}
C {lab_pin.sym} 1420 1710 0 0 {name=l134 lab=mb1}
N 1420 1770 1420 1800 {}
C {asap7/wire_load.sym} 1500 1740 0 0 {name=Cw_mb2}
C {lab_pin.sym} 1500 1710 0 0 {name=l135 lab=mb2}
N 1500 1770 1500 1800 {}
C {asap7/wire_load.sym} 1580 1740 0 0 {name=Cw_mb3}
C {lab_pin.sym} 1580 1710 0 0 {name=l136 lab=mb3}
N 1580 1770 1580 1800 {}
C {asap7/wire_load.sym} 1660 1740 0 0 {name=Cw_ma1}
C {lab_pin.sym} 1660 1710 0 0 {name=l137 lab=ma1}
N 1660 1770 1660 1800 {}
C {asap7/wire_load.sym} 1740 1740 0 0 {name=Cw_ma2}
C {lab_pin.sym} 1740 1710 0 0 {name=l138 lab=ma2}
N 1740 1770 1740 1800 {}
C {asap7/wire_load.sym} 1820 1740 0 0 {name=Cw_ma3}
C {lab_pin.sym} 1820 1710 0 0 {name=l139 lab=ma3}
N 1820 1770 1820 1800 {}
C {asap7/wire_load.sym} 1900 1740 0 0 {name=Cw_ma4}
C {lab_pin.sym} 1900 1710 0 0 {name=l140 lab=ma4}
N 1900 1770 1900 1800 {}
C {asap7/wire_load.sym} 1980 1740 0 0 {name=Cw_ma5}
C {lab_pin.sym} 1980 1710 0 0 {name=l141 lab=ma5}
N 1980 1770 1980 1800 {}
C {asap7/wire_load.sym} 2060 1740 0 0 {name=Cw_ma6}
C {lab_pin.sym} 2060 1710 0 0 {name=l142 lab=ma6}
N 2060 1770 2060 1800 {}
C {asap7/wire_load.sym} 2140 1740 0 0 {name=Cw_ma7}
C {lab_pin.sym} 2140 1710 0 0 {name=l143 lab=ma7}
N 2140 1770 2140 1800 {}
C {asap7/wire_load.sym} 2220 1740 0 0 {name=Cw_pg}
C {lab_pin.sym} 2220 1710 0 0 {name=l144 lab=pg}
N 2220 1770 2220 1800 {}
C {asap7/wire_load.sym} 2300 1740 0 0 {name=Cw_ng}
C {lab_pin.sym} 2300 1710 0 0 {name=l145 lab=ng}
N 2300 1770 2300 1800 {}
C {asap7/wire_load.sym} 2380 1740 0 0 {name=Cw_r6}
C {lab_pin.sym} 2380 1710 0 0 {name=l146 lab=r6}
N 2380 1770 2380 1800 {}
C {asap7/wire_load.sym} 2460 1740 0 0 {name=Cw_k3}
C {lab_pin.sym} 2460 1710 0 0 {name=l147 lab=k3}
N 2460 1770 2460 1800 {}
C {asap7/wire_load.sym} 2540 1740 0 0 {name=Cw_kc1}
C {lab_pin.sym} 2540 1710 0 0 {name=l148 lab=kc1}
N 2540 1770 2540 1800 {}
C {asap7/wire_load.sym} 2620 1740 0 0 {name=Cw_kc2}
C {lab_pin.sym} 2620 1710 0 0 {name=l149 lab=kc2}
N 2620 1770 2620 1800 {}
C {asap7/wire_load.sym} 2700 1740 0 0 {name=Cw_kc3}
C {lab_pin.sym} 2700 1710 0 0 {name=l150 lab=kc3}
N 2700 1770 2700 1800 {}
C {asap7/wire_load.sym} 2780 1740 0 0 {name=Cw_mc1}
C {lab_pin.sym} 2780 1710 0 0 {name=l151 lab=mc1}
N 2780 1770 2780 1800 {}
C {asap7/wire_load.sym} 2860 1740 0 0 {name=Cw_k4}
C {lab_pin.sym} 2860 1710 0 0 {name=l152 lab=k4}
N 2860 1770 2860 1800 {}
C {asap7/wire_load.sym} 2940 1740 0 0 {name=Cw_kl1}
C {lab_pin.sym} 2940 1710 0 0 {name=l153 lab=kl1}
N 2940 1770 2940 1800 {}
C {asap7/wire_load.sym} 3020 1740 0 0 {name=Cw_kl2}
C {lab_pin.sym} 3020 1710 0 0 {name=l154 lab=kl2}
N 3020 1770 3020 1800 {}
C {asap7/wire_load.sym} 3100 1740 0 0 {name=Cw_kl3}
C {lab_pin.sym} 3100 1710 0 0 {name=l155 lab=kl3}
N 3100 1770 3100 1800 {}
C {asap7/wire_load.sym} 3180 1740 0 0 {name=Cw_st1}
C {lab_pin.sym} 3180 1710 0 0 {name=l156 lab=st1}
N 3180 1770 3180 1800 {}
C {asap7/wire_load.sym} 3260 1740 0 0 {name=Cw_ms1}
C {lab_pin.sym} 3260 1710 0 0 {name=l157 lab=ms1}
N 3260 1770 3260 1800 {}
C {asap7/wire_load.sym} 3340 1740 0 0 {name=Cw_ms2}
C {lab_pin.sym} 3340 1710 0 0 {name=l158 lab=ms2}
N 3340 1770 3340 1800 {}
C {asap7/wire_load.sym} 3420 1740 0 0 {name=Cw_ms3}
C {lab_pin.sym} 3420 1710 0 0 {name=l159 lab=ms3}
N 3420 1770 3420 1800 {}
C {asap7/wire_load.sym} 3500 1740 0 0 {name=Cw_st1b}
C {lab_pin.sym} 3500 1710 0 0 {name=l160 lab=st1b}
N 3500 1770 3500 1800 {}
C {asap7/wire_load.sym} 3580 1740 0 0 {name=Cw_st}
C {lab_pin.sym} 3580 1710 0 0 {name=l161 lab=st}
N 3580 1770 3580 1800 {}
C {asap7/wire_load.sym} 3660 1740 0 0 {name=Cw_mt1}
C {lab_pin.sym} 3660 1710 0 0 {name=l162 lab=mt1}
N 3660 1770 3660 1800 {}
N 60 1800 3660 1800 {lab=vss}
N 40 1800 40 1520 {lab=vss}
N 60 1800 40 1800 {lab=vss}
C {iopin.sym} -60 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} -60 1520 2 0 {name=p5 lab=vss}
N -60 0 3500 0 {lab=vdd}
N -60 1520 4100 1520 {lab=vss}
