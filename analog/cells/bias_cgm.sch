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
C {asap7/pfet_lvt.sym} 0 280 0 0 {name=N5 l=21n nfin=64 why="about 20 uA into the NMOS diode; its accuracy sets only the amplifier's currents"}
C {lab_pin.sym} 20 250 0 0 {name=l39 lab=ibias_n}
C {lab_pin.sym} -20 280 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 20 310 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 20 280 0 0 {name=l42 lab=vdd}
C {asap7/pfet_lvt.sym} 260 280 0 0 {name=N17 l=21n nfin=64 why="upper half of the stack"}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=q1}
C {lab_pin.sym} 240 280 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 280 310 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l46 lab=vdd}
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
