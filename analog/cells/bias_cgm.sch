v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm (edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=en}
C {opin.sym} 3930 190 0 0 {name=p2 lab=ibias_n}
C {opin.sym} 450 140 2 0 {name=p3 lab=ibias_p}
C {iopin.sym} -100 0 2 0 {name=p4 lab=vdd}
C {iopin.sym} -100 480 2 0 {name=p5 lab=vss}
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
C {asap7/pfet_lvt.sym} 3350 140 2 1 {name=N5 l=21n nfin=64 why="about 20 uA into the NMOS diode; its accuracy sets only the amplifier's currents"}
C {asap7/pfet_lvt.sym} 3350 60 2 1 {name=N17 l=21n nfin=64 why="upper half of the stack"}
C {asap7/nfet_lvt.sym} 3350 240 0 0 {name=N6 l=21n nfin=8 why="upper half of the diode stack, copied by the tail and the second-stage sink in fine_dac"}
C {asap7/nfet_lvt.sym} 3350 320 0 0 {name=N7 l=21n nfin=8 why="lower half of the diode stack"}
C {asap7/res.sym} 3370 410 0 0 {name=R3 value=5k why="degeneration, 0.1 V at 20 uA"}
C {asap7/nfet_lvt.sym} 940 420 0 0 {name=N8 l=21n nfin=32 why="pulls s low once the reference runs, with several times the pull-up current at ss -40 C"}
C {asap7/res.sym} 1080 60 0 0 {name=R5 value=50k why="pull-up from en, so a disabled cell draws nothing here; low enough to start the reference within about 0.3 ns"}
C {asap7/nfet_lvt.sym} 1000 130 0 1 {name=N9 l=21n nfin=4 why="lifts N2's gate while the loop sits at zero current"}
C {asap7/nfet_lvt.sym} 60 130 0 0 {name=N10 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/pfet_lvt.sym} 60 30 2 1 {name=N11 l=21n nfin=1 why="logic level, minimum size"}
C {asap7/pfet_lvt.sym} 3100 50 2 1 {name=N12 l=21n nfin=1 why="holds the mirror line at vdd while disabled"}
C {asap7/nfet_lvt.sym} 2300 240 0 0 {name=N13 l=21n nfin=1 why="holds N2 off while disabled"}
C {asap7/nfet_lvt.sym} 3750 240 0 0 {name=N14 l=21n nfin=2 why="holds the NMOS line at vss while disabled"}
C {asap7/wire_load.sym} 4150 450 0 0 {name=Cw_n1}
C {asap7/wire_load.sym} 4230 450 0 0 {name=Cw_x}
C {asap7/wire_load.sym} 4310 450 0 0 {name=Cw_d}
C {asap7/wire_load.sym} 4390 450 0 0 {name=Cw_pb}
C {asap7/wire_load.sym} 4470 450 0 0 {name=Cw_p4}
C {asap7/wire_load.sym} 4550 450 0 0 {name=Cw_xb}
C {asap7/wire_load.sym} 4630 450 0 0 {name=Cw_q1}
C {asap7/wire_load.sym} 4710 450 0 0 {name=Cw_n6}
C {asap7/wire_load.sym} 4790 450 0 0 {name=Cw_n7}
C {asap7/wire_load.sym} 4870 450 0 0 {name=Cw_s}
C {asap7/wire_load.sym} 4950 450 0 0 {name=Cw_enb}
N 0 80 40 80 {lab=en}
N 40 30 40 80 {lab=en}
N 40 80 40 130 {lab=en}
N 80 30 80 0 {lab=vdd}
N 80 130 80 160 {lab=vss}
N 80 160 80 480 {lab=vss}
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
N 700 340 700 480 {lab=vss}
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
N 1620 350 1620 480 {lab=vss}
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
N 960 450 960 480 {lab=vss}
T {start-up} 900 -60 0 0 0.25 0.25 {layer=4}
N 740 190 900 190 {lab=d}
N 900 190 980 190 {lab=d}
N 980 190 1620 190 {lab=d}
N 1620 190 2320 190 {lab=d}
N 2320 190 2500 190 {lab=d}
N 2500 190 2680 190 {lab=d}
C {lab_pin.sym} 900 190 0 1 {name=l12 lab=d}
N 2500 250 2500 480 {lab=vss}
N 2320 190 2320 210 {lab=d}
N 2280 240 2240 240 {lab=enb}
C {lab_pin.sym} 2240 240 0 0 {name=l13 lab=enb}
N 2320 240 2320 270 {lab=vss}
N 2320 270 2320 480 {lab=vss}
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
N 2720 310 2720 480 {lab=vss}
T {mirror} 2660 -60 0 0 0.25 0.25 {layer=4}
N 3120 50 3120 20 {lab=vdd}
N 3120 20 3120 0 {lab=vdd}
N 3120 80 3120 110 {lab=pb}
N 3080 50 3040 50 {lab=en}
C {lab_pin.sym} 3040 50 0 0 {name=l17 lab=en}
N 2720 110 3120 110 {lab=pb}
N 3120 110 3330 110 {lab=pb}
N 3330 60 3330 110 {lab=pb}
N 3330 110 3330 140 {lab=pb}
N 3370 60 3370 30 {lab=vdd}
N 3370 30 3370 0 {lab=vdd}
C {lab_pin.sym} 3370 140 0 1 {name=l18 lab=vdd}
N 3370 90 3370 100 {lab=q1}
N 3370 100 3370 110 {lab=q1}
C {lab_pin.sym} 3370 100 0 1 {name=l19 lab=q1}
N 3370 170 3370 190 {lab=ibias_n}
N 3370 190 3370 210 {lab=ibias_n}
N 3370 190 3310 190 {lab=ibias_n}
N 3310 190 3310 240 {lab=ibias_n}
N 3310 240 3310 320 {lab=ibias_n}
N 3310 240 3330 240 {lab=ibias_n}
N 3310 320 3330 320 {lab=ibias_n}
N 3370 270 3370 280 {lab=n6}
N 3370 280 3370 290 {lab=n6}
C {lab_pin.sym} 3370 280 0 1 {name=l20 lab=n6}
N 3370 350 3370 365 {lab=n7}
N 3370 365 3370 380 {lab=n7}
C {lab_pin.sym} 3370 365 0 1 {name=l21 lab=n7}
C {lab_pin.sym} 3370 240 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 3370 320 0 1 {name=l23 lab=vss}
N 3370 440 3370 480 {lab=vss}
N 3370 190 3770 190 {lab=ibias_n}
N 3770 190 3930 190 {lab=ibias_n}
N 3770 190 3770 210 {lab=ibias_n}
N 3730 240 3690 240 {lab=enb}
C {lab_pin.sym} 3690 240 0 0 {name=l24 lab=enb}
N 3770 240 3770 270 {lab=vss}
N 3770 270 3770 480 {lab=vss}
T {NMOS bias line} 3290 -60 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 4150 420 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 4230 420 0 0 {name=l26 lab=x}
C {lab_pin.sym} 4310 420 0 0 {name=l27 lab=d}
C {lab_pin.sym} 4390 420 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 4470 420 0 0 {name=l29 lab=p4}
C {lab_pin.sym} 4550 420 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 4630 420 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 4710 420 0 0 {name=l32 lab=n6}
C {lab_pin.sym} 4790 420 0 0 {name=l33 lab=n7}
C {lab_pin.sym} 4870 420 0 0 {name=l34 lab=s}
C {lab_pin.sym} 4950 420 0 0 {name=l35 lab=enb}
T {wire loads} 4110 360 0 0 0.25 0.25 {layer=4}
N -100 0 80 0 {lab=vdd}
N 80 0 620 0 {lab=vdd}
N 620 0 700 0 {lab=vdd}
N 700 0 980 0 {lab=vdd}
N 980 0 1620 0 {lab=vdd}
N 1620 0 2720 0 {lab=vdd}
N 2720 0 3120 0 {lab=vdd}
N 3120 0 3370 0 {lab=vdd}
N -100 480 80 480 {lab=vss}
N 80 480 700 480 {lab=vss}
N 700 480 960 480 {lab=vss}
N 960 480 1620 480 {lab=vss}
N 1620 480 2320 480 {lab=vss}
N 2320 480 2500 480 {lab=vss}
N 2500 480 2720 480 {lab=vss}
N 2720 480 3370 480 {lab=vss}
N 3370 480 3770 480 {lab=vss}
N 3770 480 4150 480 {lab=vss}
N 4150 480 4230 480 {lab=vss}
N 4230 480 4310 480 {lab=vss}
N 4310 480 4390 480 {lab=vss}
N 4390 480 4470 480 {lab=vss}
N 4470 480 4550 480 {lab=vss}
N 4550 480 4630 480 {lab=vss}
N 4630 480 4710 480 {lab=vss}
N 4710 480 4790 480 {lab=vss}
N 4790 480 4870 480 {lab=vss}
N 4870 480 4950 480 {lab=vss}
