v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm (edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=en}
C {opin.sym} 5580 190 0 0 {name=p2 lab=ibias_n}
C {opin.sym} 450 140 2 0 {name=p3 lab=ibias_p}
C {iopin.sym} -100 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} -100 560 2 0 {name=p5 lab=vss}
C {asap7/nfet_lvt.sym} 1600 240 0 0 {name=N1 l=21n nfin=32 why="reference device, about 1.2 uA a fin, where Vgs(N1)/R1 moves least with temperature; upper half of a stack of two, each half with its own offset"}
C {asap7/nfet_lvt.sym} 1600 320 0 0 {name=N18 l=21n nfin=32 why="lower half of the reference stack"}
C {asap7/res.sym} 700 310 0 0 {name=R1 value=7.5k why="reference current Vgs(N1)/R1, about 40 uA at tt, so R2 can be low and the reference level settles fast"}
C {asap7/nfet_lvt.sym} 720 190 0 1 {name=N2 l=21n nfin=1024 why="follower, wide so its Vgs stays small and N4 keeps 0.13 V at ss -40 C"}
C {asap7/res.sym} 700 90 0 0 {name=R2 value=2.875k why="reference drop, about 0.115 V; carries exactly the current of R1, with no mirror between them"}
C {asap7/cap.sym} 2500 220 0 0 {name=C1 value=20f why="dominant pole of the reference loop"}
C {asap7/cap.sym} 620 90 2 0 {name=C2 value=25f why="holds the reference level on vdd above the loop's bandwidth; 72 ps with R2"}
C {asap7/pfet_lvt.sym} 2700 60 2 1 {name=N3 l=21n nfin=128 why="mirror diode, wide so its Vsg stays low and N16 keeps headroom"}
C {asap7/pfet_lvt.sym} 1640 140 2 0 {name=N4 l=21n nfin=256 why="feeds N1 with about the reference current; a stack of two, so N1's current and Vgs follow vdd less"}
C {asap7/pfet_lvt.sym} 1640 60 2 0 {name=N15 l=21n nfin=256 why="upper half of the stack"}
C {asap7/nfet_lvt.sym} 2700 190 0 0 {name=N16 l=21n nfin=1024 why="copy of the follower N2, so the mirror carries about the reference current (loop gain near 0.1)"}
C {asap7/res.sym} 2720 280 0 0 {name=R4 value=7.5k why="as R1"}
C {asap7/pfet_lvt.sym} 5000 140 2 1 {name=N5 l=21n nfin=8 why="copy of N25, about 10 uA into the NMOS diode at tt, rising with absolute temperature"}
C {asap7/res.sym} 5020 50 0 0 {name=R9 value=3k why="as R8"}
C {asap7/nfet_lvt.sym} 5000 240 0 0 {name=N6 l=21n nfin=8 why="upper half of the diode stack, copied by the tail and the second-stage sink in fine_dac"}
C {asap7/nfet_lvt.sym} 5000 320 0 0 {name=N7 l=21n nfin=8 why="lower half of the diode stack"}
C {asap7/res.sym} 5020 410 0 0 {name=R3 value=5k why="degeneration, 0.1 V at 20 uA"}
C {asap7/nfet_lvt.sym} 940 420 0 0 {name=N8 l=21n nfin=32 why="pulls s low once the reference runs, with several times the pull-up current at ss -40 C"}
C {asap7/res.sym} 1080 60 0 0 {name=R5 value=50k why="pull-up from en, so a disabled cell draws nothing here; low enough to start the reference within about 0.3 ns"}
C {asap7/nfet_lvt.sym} 1000 130 0 1 {name=N9 l=21n nfin=4 why="lifts N2's gate while the loop sits at zero current"}
C {asap7/nfet_lvt.sym} 60 130 0 0 {name=N10 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/pfet_lvt.sym} 60 30 2 1 {name=N11 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/pfet_lvt.sym} 3100 50 2 1 {name=N12 l=21n nfin=1 why="holds the mirror line at vdd while disabled"}
C {asap7/nfet_lvt.sym} 2300 240 0 0 {name=N13 l=21n nfin=1 why="holds N2 off while disabled"}
C {asap7/nfet_lvt.sym} 5400 240 0 0 {name=N14 l=21n nfin=2 why="holds the NMOS line at vss while disabled"}
C {asap7/wire_load.sym} 5800 530 0 0 {name=Cw_n1}
C {asap7/wire_load.sym} 5880 530 0 0 {name=Cw_x}
C {asap7/wire_load.sym} 5960 530 0 0 {name=Cw_d}
C {asap7/wire_load.sym} 6040 530 0 0 {name=Cw_pb}
C {asap7/wire_load.sym} 6120 530 0 0 {name=Cw_p4}
C {asap7/wire_load.sym} 6200 530 0 0 {name=Cw_xb}
C {asap7/wire_load.sym} 6280 530 0 0 {name=Cw_q1}
C {asap7/wire_load.sym} 6360 530 0 0 {name=Cw_n6}
C {asap7/wire_load.sym} 6440 530 0 0 {name=Cw_n7}
C {asap7/wire_load.sym} 6520 530 0 0 {name=Cw_s}
C {asap7/wire_load.sym} 6600 530 0 0 {name=Cw_enb}
C {asap7/nfet_lvt.sym} 3840 230 0 1 {name=N20 l=21n nfin=8 why="core diode, a stack of four at about 0.3 uA a fin, in weak inversion like the amplifier's inputs"}
C {asap7/nfet_lvt.sym} 3840 310 0 1 {name=N21 l=21n nfin=8 why="as N20"}
C {asap7/nfet_lvt.sym} 3840 390 0 1 {name=N30 l=21n nfin=8 why="as N20"}
C {asap7/nfet_lvt.sym} 3840 470 0 1 {name=N31 l=21n nfin=8 why="as N20"}
C {asap7/nfet_lvt.sym} 4060 230 0 0 {name=N22 l=21n nfin=128 why="wide side, 32 times N20 in W/L, so R6 carries at least 0.11 V at -40 C"}
C {asap7/nfet_lvt.sym} 4060 310 0 0 {name=N23 l=21n nfin=128 why="as N22"}
C {asap7/res.sym} 4080 400 0 0 {name=R6 value=14k why="sets gm of N20 to about 1/R6 and the core current to about 10 uA at tt"}
C {asap7/pfet_lvt.sym} 3840 130 2 0 {name=N24 l=21n nfin=8 why="core mirror, about 1.2 uA a fin at tt"}
C {asap7/res.sym} 3820 50 0 0 {name=R7 value=3k why="degeneration of N24"}
C {asap7/pfet_lvt.sym} 4060 130 2 1 {name=N25 l=21n nfin=8 why="core mirror diode, as N24"}
C {asap7/res.sym} 4080 50 0 0 {name=R8 value=3k why="degeneration of N25"}
C {asap7/pfet_lvt.sym} 4650 100 2 1 {name=N26 l=21n nfin=1 why="holds the core's PMOS line at vdd while disabled"}
C {asap7/nfet_lvt.sym} 3420 210 0 0 {name=N27 l=21n nfin=1 why="holds the core's NMOS line at vss while disabled"}
C {asap7/res.sym} 4550 300 2 0 {name=R10 value=200k why="start-up pull-up from en, so a disabled cell draws nothing here"}
C {asap7/nfet_lvt.sym} 3680 300 0 1 {name=N28 l=21n nfin=4 why="pulls st low once the core runs"}
C {asap7/nfet_lvt.sym} 4650 240 0 0 {name=N29 l=21n nfin=1 why="draws the core's PMOS line low while the core sits at zero current"}
C {asap7/wire_load.sym} 6680 530 0 0 {name=Cw_ng}
C {asap7/wire_load.sym} 6760 530 0 0 {name=Cw_pg}
C {asap7/wire_load.sym} 6840 530 0 0 {name=Cw_m1}
C {asap7/wire_load.sym} 6920 530 0 0 {name=Cw_m3}
C {asap7/wire_load.sym} 7000 530 0 0 {name=Cw_m4}
C {asap7/wire_load.sym} 7080 530 0 0 {name=Cw_m2}
C {asap7/wire_load.sym} 7160 530 0 0 {name=Cw_r6}
C {asap7/wire_load.sym} 7240 530 0 0 {name=Cw_k1}
C {asap7/wire_load.sym} 7320 530 0 0 {name=Cw_k2}
C {asap7/wire_load.sym} 7400 530 0 0 {name=Cw_st}
N 0 80 40 80 {lab=en}
N 40 30 40 80 {lab=en}
N 40 80 40 130 {lab=en}
N 80 30 80 0 {lab=vdd}
N 80 130 80 160 {lab=vss}
N 80 160 80 560 {lab=vss}
N 80 60 80 80 {lab=enb}
N 80 80 80 100 {lab=enb}
N 80 80 160 80 {lab=enb}
C {lab_pin.sym} 160 80 0 1 {name=l1 lab=enb}
T {enable} 0 -60 0 0 0.25 0.25 {layer=4}
N 620 60 620 0 {lab=vdd}
N 700 60 700 0 {lab=vdd}
N 620 120 620 140 {lab=ibias_p}
N 620 140 700 140 {lab=ibias_p}
N 700 120 700 140 {lab=ibias_p}
N 700 140 700 160 {lab=ibias_p}
N 450 140 620 140 {lab=ibias_p}
C {lab_pin.sym} 700 190 0 0 {name=l2 lab=vss}
N 700 220 700 250 {lab=x}
N 700 250 700 280 {lab=x}
N 700 340 700 560 {lab=vss}
N 1620 60 1620 30 {lab=vdd}
N 1620 30 1620 0 {lab=vdd}
C {lab_pin.sym} 1620 140 0 0 {name=l3 lab=vdd}
N 1620 90 1620 100 {lab=p4}
N 1620 100 1620 110 {lab=p4}
C {lab_pin.sym} 1620 100 0 0 {name=l4 lab=p4}
N 1620 170 1620 190 {lab=d}
N 1620 190 1620 210 {lab=d}
N 1620 270 1620 280 {lab=n1}
N 1620 280 1620 290 {lab=n1}
C {lab_pin.sym} 1620 280 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 1620 240 0 1 {name=l6 lab=vss}
N 1620 320 1620 350 {lab=vss}
N 1620 350 1620 560 {lab=vss}
N 1580 240 1580 250 {lab=x}
N 1580 250 1580 320 {lab=x}
N 700 250 920 250 {lab=x}
N 920 250 1100 250 {lab=x}
N 1100 250 1580 250 {lab=x}
C {lab_pin.sym} 1100 250 0 1 {name=l7 lab=x}
T {reference loop} 600 -60 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 1080 30 0 0 {name=l8 lab=en}
N 1080 90 1080 130 {lab=s}
N 1080 130 1020 130 {lab=s}
C {lab_pin.sym} 1080 130 0 1 {name=l9 lab=s}
N 980 100 980 0 {lab=vdd}
C {lab_pin.sym} 980 130 0 0 {name=l10 lab=vss}
N 980 160 980 190 {lab=d}
N 920 250 920 420 {lab=x}
N 960 390 960 370 {lab=s}
C {lab_pin.sym} 960 370 0 1 {name=l11 lab=s}
N 960 420 960 450 {lab=vss}
N 960 450 960 560 {lab=vss}
T {start-up} 900 -60 0 0 0.25 0.25 {layer=4}
N 740 190 900 190 {lab=d}
N 900 190 980 190 {lab=d}
N 980 190 1620 190 {lab=d}
N 1620 190 2320 190 {lab=d}
N 2320 190 2500 190 {lab=d}
N 2500 190 2680 190 {lab=d}
C {lab_pin.sym} 900 190 0 1 {name=l12 lab=d}
N 2500 250 2500 560 {lab=vss}
N 2320 190 2320 210 {lab=d}
N 2280 240 2240 240 {lab=enb}
C {lab_pin.sym} 2240 240 0 0 {name=l13 lab=enb}
N 2320 240 2320 270 {lab=vss}
N 2320 270 2320 560 {lab=vss}
N 2720 60 2720 30 {lab=vdd}
N 2720 30 2720 0 {lab=vdd}
N 2720 90 2720 110 {lab=pb}
N 2720 110 2720 160 {lab=pb}
N 2720 110 2660 110 {lab=pb}
N 1660 60 2100 60 {lab=pb}
N 2100 60 2660 60 {lab=pb}
N 2660 60 2680 60 {lab=pb}
C {lab_pin.sym} 2100 60 0 1 {name=l14 lab=pb}
N 1660 140 2660 140 {lab=pb}
N 2660 60 2660 110 {lab=pb}
N 2660 110 2660 140 {lab=pb}
C {lab_pin.sym} 2720 190 0 1 {name=l15 lab=vss}
N 2720 220 2720 235 {lab=xb}
N 2720 235 2720 250 {lab=xb}
C {lab_pin.sym} 2720 235 0 1 {name=l16 lab=xb}
N 2720 310 2720 560 {lab=vss}
T {mirror} 2660 -60 0 0 0.25 0.25 {layer=4}
N 3120 50 3120 20 {lab=vdd}
N 3120 20 3120 0 {lab=vdd}
N 3120 80 3120 110 {lab=pb}
N 3080 50 3040 50 {lab=en}
C {lab_pin.sym} 3040 50 0 0 {name=l17 lab=en}
N 2720 110 3120 110 {lab=pb}
N 3820 20 3820 0 {lab=vdd}
N 4080 20 4080 0 {lab=vdd}
N 3820 80 3820 90 {lab=k1}
N 3820 90 3820 100 {lab=k1}
C {lab_pin.sym} 3820 90 0 0 {name=l18 lab=k1}
N 4080 80 4080 90 {lab=k2}
N 4080 90 4080 100 {lab=k2}
C {lab_pin.sym} 4080 90 0 1 {name=l19 lab=k2}
C {lab_pin.sym} 3820 130 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 4080 130 0 1 {name=l21 lab=vdd}
N 3860 130 3950 130 {lab=pg}
N 3950 130 4020 130 {lab=pg}
N 4020 130 4040 130 {lab=pg}
C {lab_pin.sym} 3950 130 0 1 {name=l22 lab=pg}
N 4080 160 4080 180 {lab=pg}
N 4080 180 4080 200 {lab=pg}
N 4080 180 4020 180 {lab=pg}
N 4020 180 4020 130 {lab=pg}
N 3820 160 3820 180 {lab=ng}
N 3820 180 3820 200 {lab=ng}
N 3820 180 3880 180 {lab=ng}
N 3880 180 3880 230 {lab=ng}
N 3880 230 3880 270 {lab=ng}
N 3880 270 3880 310 {lab=ng}
N 3880 310 3880 390 {lab=ng}
N 3880 390 3880 470 {lab=ng}
N 3880 270 3950 270 {lab=ng}
N 3950 270 4040 270 {lab=ng}
C {lab_pin.sym} 3950 270 0 1 {name=l23 lab=ng}
N 4040 230 4040 270 {lab=ng}
N 4040 270 4040 310 {lab=ng}
N 3860 230 3880 230 {lab=ng}
N 3860 310 3880 310 {lab=ng}
N 3860 390 3880 390 {lab=ng}
N 3860 470 3880 470 {lab=ng}
N 3820 260 3820 270 {lab=m1}
N 3820 270 3820 280 {lab=m1}
C {lab_pin.sym} 3820 270 0 0 {name=l24 lab=m1}
C {lab_pin.sym} 3820 230 0 0 {name=l25 lab=vss}
N 3820 340 3820 350 {lab=m3}
N 3820 350 3820 360 {lab=m3}
C {lab_pin.sym} 3820 350 0 0 {name=l26 lab=m3}
C {lab_pin.sym} 3820 310 0 0 {name=l27 lab=vss}
N 3820 420 3820 430 {lab=m4}
N 3820 430 3820 440 {lab=m4}
C {lab_pin.sym} 3820 430 0 0 {name=l28 lab=m4}
C {lab_pin.sym} 3820 390 0 0 {name=l29 lab=vss}
N 3820 470 3820 500 {lab=vss}
N 3820 500 3820 560 {lab=vss}
N 4080 260 4080 275 {lab=m2}
N 4080 275 4080 280 {lab=m2}
C {lab_pin.sym} 4080 275 0 1 {name=l30 lab=m2}
N 4080 340 4080 355 {lab=r6}
N 4080 355 4080 370 {lab=r6}
C {lab_pin.sym} 4080 355 0 1 {name=l31 lab=r6}
C {lab_pin.sym} 4080 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 4080 310 0 1 {name=l33 lab=vss}
N 4080 430 4080 560 {lab=vss}
T {constant-gm core} 3760 -60 0 0 0.25 0.25 {layer=4}
N 3820 180 3700 180 {lab=ng}
N 3700 180 3440 180 {lab=ng}
N 3700 180 3700 300 {lab=ng}
N 3400 210 3360 210 {lab=enb}
C {lab_pin.sym} 3360 210 0 0 {name=l34 lab=enb}
N 3440 210 3440 240 {lab=vss}
N 3440 240 3440 560 {lab=vss}
N 3660 270 3660 215 {lab=st}
C {lab_pin.sym} 3660 215 0 0 {name=l35 lab=st}
N 3660 300 3660 330 {lab=vss}
N 3660 330 3660 560 {lab=vss}
N 4670 100 4670 70 {lab=vdd}
N 4670 70 4670 0 {lab=vdd}
N 4630 100 4590 100 {lab=en}
C {lab_pin.sym} 4590 100 0 0 {name=l36 lab=en}
N 4670 130 4670 180 {lab=pg}
N 4670 180 4670 210 {lab=pg}
N 4670 240 4670 270 {lab=vss}
N 4670 270 4670 560 {lab=vss}
N 4550 270 4550 240 {lab=st}
N 4550 240 4630 240 {lab=st}
C {lab_pin.sym} 4550 240 0 0 {name=l37 lab=st}
C {lab_pin.sym} 4550 330 0 0 {name=l38 lab=en}
N 5020 20 5020 0 {lab=vdd}
N 5020 80 5020 95 {lab=q1}
N 5020 95 5020 110 {lab=q1}
C {lab_pin.sym} 5020 95 0 1 {name=l39 lab=q1}
C {lab_pin.sym} 5020 140 0 1 {name=l40 lab=vdd}
N 4080 180 4670 180 {lab=pg}
N 4670 180 4940 180 {lab=pg}
N 4940 180 4940 140 {lab=pg}
N 4940 140 4980 140 {lab=pg}
N 5020 170 5020 190 {lab=ibias_n}
N 5020 190 5020 210 {lab=ibias_n}
N 5020 190 4960 190 {lab=ibias_n}
N 4960 190 4960 240 {lab=ibias_n}
N 4960 240 4960 320 {lab=ibias_n}
N 4960 240 4980 240 {lab=ibias_n}
N 4960 320 4980 320 {lab=ibias_n}
N 5020 270 5020 280 {lab=n6}
N 5020 280 5020 290 {lab=n6}
C {lab_pin.sym} 5020 280 0 1 {name=l41 lab=n6}
N 5020 350 5020 365 {lab=n7}
N 5020 365 5020 380 {lab=n7}
C {lab_pin.sym} 5020 365 0 1 {name=l42 lab=n7}
C {lab_pin.sym} 5020 240 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 5020 320 0 1 {name=l44 lab=vss}
N 5020 440 5020 560 {lab=vss}
N 5020 190 5420 190 {lab=ibias_n}
N 5420 190 5580 190 {lab=ibias_n}
N 5420 190 5420 210 {lab=ibias_n}
N 5380 240 5340 240 {lab=enb}
C {lab_pin.sym} 5340 240 0 0 {name=l45 lab=enb}
N 5420 240 5420 270 {lab=vss}
N 5420 270 5420 560 {lab=vss}
T {NMOS bias line} 4940 -60 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 5800 500 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 5880 500 0 0 {name=l47 lab=x}
C {lab_pin.sym} 5960 500 0 0 {name=l48 lab=d}
C {lab_pin.sym} 6040 500 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 6120 500 0 0 {name=l50 lab=p4}
C {lab_pin.sym} 6200 500 0 0 {name=l51 lab=xb}
C {lab_pin.sym} 6280 500 0 0 {name=l52 lab=q1}
C {lab_pin.sym} 6360 500 0 0 {name=l53 lab=n6}
C {lab_pin.sym} 6440 500 0 0 {name=l54 lab=n7}
C {lab_pin.sym} 6520 500 0 0 {name=l55 lab=s}
C {lab_pin.sym} 6600 500 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 6680 500 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 6760 500 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 6840 500 0 0 {name=l59 lab=m1}
C {lab_pin.sym} 6920 500 0 0 {name=l60 lab=m3}
C {lab_pin.sym} 7000 500 0 0 {name=l61 lab=m4}
C {lab_pin.sym} 7080 500 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 7160 500 0 0 {name=l63 lab=r6}
C {lab_pin.sym} 7240 500 0 0 {name=l64 lab=k1}
C {lab_pin.sym} 7320 500 0 0 {name=l65 lab=k2}
C {lab_pin.sym} 7400 500 0 0 {name=l66 lab=st}
T {wire loads} 5760 440 0 0 0.25 0.25 {layer=4}
N -100 0 80 0 {lab=vdd}
N 80 0 620 0 {lab=vdd}
N 620 0 700 0 {lab=vdd}
N 700 0 980 0 {lab=vdd}
N 980 0 1620 0 {lab=vdd}
N 1620 0 2720 0 {lab=vdd}
N 2720 0 3120 0 {lab=vdd}
N 3120 0 3820 0 {lab=vdd}
N 3820 0 4080 0 {lab=vdd}
N 4080 0 4670 0 {lab=vdd}
N 4670 0 5020 0 {lab=vdd}
N -100 560 80 560 {lab=vss}
N 80 560 700 560 {lab=vss}
N 700 560 960 560 {lab=vss}
N 960 560 1620 560 {lab=vss}
N 1620 560 2320 560 {lab=vss}
N 2320 560 2500 560 {lab=vss}
N 2500 560 2720 560 {lab=vss}
N 2720 560 3440 560 {lab=vss}
N 3440 560 3660 560 {lab=vss}
N 3660 560 3820 560 {lab=vss}
N 3820 560 4080 560 {lab=vss}
N 4080 560 4670 560 {lab=vss}
N 4670 560 5020 560 {lab=vss}
N 5020 560 5420 560 {lab=vss}
N 5420 560 5800 560 {lab=vss}
N 5800 560 5880 560 {lab=vss}
N 5880 560 5960 560 {lab=vss}
N 5960 560 6040 560 {lab=vss}
N 6040 560 6120 560 {lab=vss}
N 6120 560 6200 560 {lab=vss}
N 6200 560 6280 560 {lab=vss}
N 6280 560 6360 560 {lab=vss}
N 6360 560 6440 560 {lab=vss}
N 6440 560 6520 560 {lab=vss}
N 6520 560 6600 560 {lab=vss}
N 6600 560 6680 560 {lab=vss}
N 6680 560 6760 560 {lab=vss}
N 6760 560 6840 560 {lab=vss}
N 6840 560 6920 560 {lab=vss}
N 6920 560 7000 560 {lab=vss}
N 7000 560 7080 560 {lab=vss}
N 7080 560 7160 560 {lab=vss}
N 7160 560 7240 560 {lab=vss}
N 7240 560 7320 560 {lab=vss}
N 7320 560 7400 560 {lab=vss}
