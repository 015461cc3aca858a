v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_dac (edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=f0}
C {ipin.sym} 520 80 0 0 {name=p2 lab=f1}
C {ipin.sym} 1040 80 0 0 {name=p3 lab=f2}
C {ipin.sym} 1560 80 0 0 {name=p4 lab=f3}
C {ipin.sym} 2080 80 0 0 {name=p5 lab=f4}
C {ipin.sym} 2600 80 0 0 {name=p6 lab=f5}
C {ipin.sym} 3120 80 0 0 {name=p7 lab=f6}
C {ipin.sym} 3640 80 0 0 {name=p8 lab=f7}
C {ipin.sym} 4160 80 0 0 {name=p9 lab=f8}
C {ipin.sym} 4680 80 0 0 {name=p10 lab=f9}
C {ipin.sym} 7180 60 0 0 {name=p11 lab=en}
C {ipin.sym} 7080 640 0 0 {name=p12 lab=ibias_n}
C {ipin.sym} 7140 360 2 0 {name=p13 lab=ibias_p}
C {opin.sym} 5760 320 0 0 {name=p14 lab=rail1}
C {ipin.sym} 5760 440 2 0 {name=p15 lab=rail2}
C {iopin.sym} -100 0 2 0 {name=p16 lab=vdd}
C {iopin.sym} -100 740 2 0 {name=p17 lab=vss}
C {asap7/res.sym} 5280 160 0 0 {name=R1 value=105 why="fixed share of the rail current, about 0.11 V across it"}
C {asap7/pfet_lvt.sym} 5600 250 2 1 {name=N1 l=21n nfin=3200 why="pass device, wide so the loop keeps its gain with 30 mV from x to the rail (ss -40 C)"}
C {asap7/res.sym} 5620 380 0 0 {name=R50 value=10 why="ties rail2 to rail1 within about 7 mV; two pass devices split the current unevenly between corners"}
C {asap7/cap.sym} 5440 250 0 0 {name=C1 value=200f why="holds x against the rail's second-harmonic current"}
C {asap7/nfet_lvt.sym} 6300 240 0 0 {name=N2 l=21n nfin=256 why="input on x, a stack of 4: each device draws its own offset, so the pair's offset falls by about 2"}
C {asap7/nfet_lvt.sym} 6300 320 0 0 {name=N3 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 6300 400 0 0 {name=N4 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 6300 480 0 0 {name=N5 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 7060 240 0 1 {name=N6 l=21n nfin=256 why="input on the reference level, as the stack on x"}
C {asap7/nfet_lvt.sym} 7060 320 0 1 {name=N7 l=21n nfin=256 why="as N6"}
C {asap7/nfet_lvt.sym} 7060 400 0 1 {name=N8 l=21n nfin=256 why="as N6"}
C {asap7/nfet_lvt.sym} 7060 480 0 1 {name=N9 l=21n nfin=256 why="as N6"}
C {asap7/pfet_lvt.sym} 6340 140 2 0 {name=N10 l=21n nfin=128 why="load diode, lower half of a stack of two"}
C {asap7/pfet_lvt.sym} 6340 60 2 0 {name=N11 l=21n nfin=128 why="upper half; the stack halves the load's share of the offset"}
C {asap7/pfet_lvt.sym} 7020 140 2 1 {name=N12 l=21n nfin=128 why="load mirror, the first stage's output"}
C {asap7/pfet_lvt.sym} 7020 60 2 1 {name=N13 l=21n nfin=128 why="upper half"}
C {asap7/nfet_lvt.sym} 6700 590 0 1 {name=N14 l=21n nfin=16 why="tail, about 40 uA, for the first stage's gm"}
C {asap7/res.sym} 6680 680 0 0 {name=R2 value=1.25k why="degeneration, 50 mV, the most the pair's headroom allows at ss -40 C"}
C {asap7/pfet_lvt.sym} 7540 140 2 1 {name=N15 l=21n nfin=512 why="second stage, four times the load for four times its current, so the amplifier has no systematic offset"}
C {asap7/pfet_lvt.sym} 7540 60 2 1 {name=N16 l=21n nfin=512 why="upper half"}
C {asap7/nfet_lvt.sym} 7540 590 0 0 {name=N17 l=21n nfin=32 why="second-stage sink, about 80 uA, so the pass device's gate slews fast and its pole stays above the loop's unity gain"}
C {asap7/res.sym} 7560 680 0 0 {name=R3 value=625 why="as R2"}
C {asap7/cap.sym} 7460 370 2 0 {name=C2 value=35f why="Miller compensation"}
C {asap7/pfet_lvt.sym} 7980 60 2 1 {name=N18 l=21n nfin=4 why="opens the pass device while disabled"}
C {asap7/pfet_lvt.sym} 7240 60 2 1 {name=N19 l=21n nfin=1 why="holds the second stage off while disabled"}
C {asap7/nfet_lvt.sym} 40 130 0 0 {name=N20 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 40 30 2 1 {name=N21 l=21n nfin=1 why="as N20"}
C {asap7/pfet_lvt.sym} 260 80 2 1 {name=N22 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 280 160 0 0 {name=R4 value=519.7k why="1 LSB"}
C {asap7/nfet_lvt.sym} 560 130 0 0 {name=N23 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 560 30 2 1 {name=N24 l=21n nfin=1 why="as N23"}
C {asap7/pfet_lvt.sym} 780 80 2 1 {name=N25 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 800 160 0 0 {name=R5 value=259.8k why="2 LSB"}
C {asap7/nfet_lvt.sym} 1080 130 0 0 {name=N26 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 1080 30 2 1 {name=N27 l=21n nfin=1 why="as N26"}
C {asap7/pfet_lvt.sym} 1300 80 2 1 {name=N28 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 1320 160 0 0 {name=R6 value=129.9k why="4 LSB"}
C {asap7/nfet_lvt.sym} 1600 130 0 0 {name=N29 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 1600 30 2 1 {name=N30 l=21n nfin=1 why="as N29"}
C {asap7/pfet_lvt.sym} 1820 80 2 1 {name=N31 l=21n nfin=3 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 1840 160 0 0 {name=R7 value=64.96k why="8 LSB"}
C {asap7/nfet_lvt.sym} 2120 130 0 0 {name=N32 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 2120 30 2 1 {name=N33 l=21n nfin=1 why="as N32"}
C {asap7/pfet_lvt.sym} 2340 80 2 1 {name=N34 l=21n nfin=5 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 2360 160 0 0 {name=R8 value=32.48k why="16 LSB"}
C {asap7/nfet_lvt.sym} 2640 130 0 0 {name=N35 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 2640 30 2 1 {name=N36 l=21n nfin=1 why="as N35"}
C {asap7/pfet_lvt.sym} 2860 80 2 1 {name=N37 l=21n nfin=10 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 2880 160 0 0 {name=R9 value=16.24k why="32 LSB"}
C {asap7/nfet_lvt.sym} 3160 130 0 0 {name=N38 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 3160 30 2 1 {name=N39 l=21n nfin=1 why="as N38"}
C {asap7/pfet_lvt.sym} 3380 80 2 1 {name=N40 l=21n nfin=19 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 3400 160 0 0 {name=R10 value=8.12k why="64 LSB"}
C {asap7/nfet_lvt.sym} 3680 130 0 0 {name=N41 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 3680 30 2 1 {name=N42 l=21n nfin=1 why="as N41"}
C {asap7/pfet_lvt.sym} 3900 80 2 1 {name=N43 l=21n nfin=38 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 3920 160 0 0 {name=R11 value=4.06k why="128 LSB"}
C {asap7/nfet_lvt.sym} 4200 130 0 0 {name=N44 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 4200 30 2 1 {name=N45 l=21n nfin=1 why="as N44"}
C {asap7/pfet_lvt.sym} 4420 80 2 1 {name=N46 l=21n nfin=75 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 4440 160 0 0 {name=R12 value=2.03k why="256 LSB"}
C {asap7/nfet_lvt.sym} 4720 130 0 0 {name=N47 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 4720 30 2 1 {name=N48 l=21n nfin=1 why="as N47"}
C {asap7/pfet_lvt.sym} 4940 80 2 1 {name=N49 l=21n nfin=150 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 4960 160 0 0 {name=R13 value=1.015k why="512 LSB"}
C {asap7/wire_load.sym} 8280 710 0 0 {name=Cw_x}
C {asap7/wire_load.sym} 8360 710 0 0 {name=Cw_g}
C {asap7/wire_load.sym} 8440 710 0 0 {name=Cw_a}
C {asap7/wire_load.sym} 8520 710 0 0 {name=Cw_o}
C {asap7/wire_load.sym} 8600 710 0 0 {name=Cw_t}
C {asap7/wire_load.sym} 8680 710 0 0 {name=Cw_ia1}
C {asap7/wire_load.sym} 8760 710 0 0 {name=Cw_ia2}
C {asap7/wire_load.sym} 8840 710 0 0 {name=Cw_ia3}
C {asap7/wire_load.sym} 8920 710 0 0 {name=Cw_ib1}
C {asap7/wire_load.sym} 9000 710 0 0 {name=Cw_ib2}
C {asap7/wire_load.sym} 9080 710 0 0 {name=Cw_ib3}
C {asap7/wire_load.sym} 9160 710 0 0 {name=Cw_pa}
C {asap7/wire_load.sym} 9240 710 0 0 {name=Cw_pb}
C {asap7/wire_load.sym} 9320 710 0 0 {name=Cw_pc}
C {asap7/wire_load.sym} 9400 710 0 0 {name=Cw_n8}
C {asap7/wire_load.sym} 9480 710 0 0 {name=Cw_n10}
C {asap7/wire_load.sym} 140 710 0 0 {name=Cw_g0}
C {asap7/wire_load.sym} 660 710 0 0 {name=Cw_g1}
C {asap7/wire_load.sym} 1180 710 0 0 {name=Cw_g2}
C {asap7/wire_load.sym} 1700 710 0 0 {name=Cw_g3}
C {asap7/wire_load.sym} 2220 710 0 0 {name=Cw_g4}
C {asap7/wire_load.sym} 2740 710 0 0 {name=Cw_g5}
C {asap7/wire_load.sym} 3260 710 0 0 {name=Cw_g6}
C {asap7/wire_load.sym} 3780 710 0 0 {name=Cw_g7}
C {asap7/wire_load.sym} 4300 710 0 0 {name=Cw_g8}
C {asap7/wire_load.sym} 4820 710 0 0 {name=Cw_g9}
C {asap7/wire_load.sym} 200 710 0 0 {name=Cw_s0}
C {asap7/wire_load.sym} 720 710 0 0 {name=Cw_s1}
C {asap7/wire_load.sym} 1240 710 0 0 {name=Cw_s2}
C {asap7/wire_load.sym} 1760 710 0 0 {name=Cw_s3}
C {asap7/wire_load.sym} 2280 710 0 0 {name=Cw_s4}
C {asap7/wire_load.sym} 2800 710 0 0 {name=Cw_s5}
C {asap7/wire_load.sym} 3320 710 0 0 {name=Cw_s6}
C {asap7/wire_load.sym} 3840 710 0 0 {name=Cw_s7}
C {asap7/wire_load.sym} 4360 710 0 0 {name=Cw_s8}
C {asap7/wire_load.sym} 4880 710 0 0 {name=Cw_s9}
C {asap7/res.sym} 7460 250 2 0 {name=R51 value=2.5k why="nulling resistor in series with C2; damps the servo's ringing after a fine step"}
C {asap7/wire_load.sym} 9560 710 0 0 {name=Cw_oz}
N 0 80 20 80 {lab=f0}
N 20 30 20 80 {lab=f0}
N 20 80 20 130 {lab=f0}
N 60 30 60 0 {lab=vdd}
N 60 130 60 160 {lab=vss}
N 60 160 60 740 {lab=vss}
N 60 60 60 80 {lab=g0}
N 60 80 60 100 {lab=g0}
N 60 80 160 80 {lab=g0}
N 160 80 240 80 {lab=g0}
C {lab_pin.sym} 160 80 0 0 {name=l1 lab=g0}
N 280 80 280 50 {lab=vdd}
N 280 50 280 0 {lab=vdd}
N 280 110 280 120 {lab=s0}
N 280 120 280 130 {lab=s0}
C {lab_pin.sym} 280 120 0 1 {name=l2 lab=s0}
N 280 190 280 220 {lab=x}
C {lab_pin.sym} 140 680 0 0 {name=l3 lab=g0}
C {lab_pin.sym} 200 680 0 0 {name=l4 lab=s0}
T {bit 0} 20 -60 0 0 0.25 0.25 {layer=4}
N 520 80 540 80 {lab=f1}
N 540 30 540 80 {lab=f1}
N 540 80 540 130 {lab=f1}
N 580 30 580 0 {lab=vdd}
N 580 130 580 160 {lab=vss}
N 580 160 580 740 {lab=vss}
N 580 60 580 80 {lab=g1}
N 580 80 580 100 {lab=g1}
N 580 80 680 80 {lab=g1}
N 680 80 760 80 {lab=g1}
C {lab_pin.sym} 680 80 0 0 {name=l5 lab=g1}
N 800 80 800 50 {lab=vdd}
N 800 50 800 0 {lab=vdd}
N 800 110 800 120 {lab=s1}
N 800 120 800 130 {lab=s1}
C {lab_pin.sym} 800 120 0 1 {name=l6 lab=s1}
N 800 190 800 220 {lab=x}
C {lab_pin.sym} 660 680 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 720 680 0 0 {name=l8 lab=s1}
T {bit 1} 540 -60 0 0 0.25 0.25 {layer=4}
N 1040 80 1060 80 {lab=f2}
N 1060 30 1060 80 {lab=f2}
N 1060 80 1060 130 {lab=f2}
N 1100 30 1100 0 {lab=vdd}
N 1100 130 1100 160 {lab=vss}
N 1100 160 1100 740 {lab=vss}
N 1100 60 1100 80 {lab=g2}
N 1100 80 1100 100 {lab=g2}
N 1100 80 1200 80 {lab=g2}
N 1200 80 1280 80 {lab=g2}
C {lab_pin.sym} 1200 80 0 0 {name=l9 lab=g2}
N 1320 80 1320 50 {lab=vdd}
N 1320 50 1320 0 {lab=vdd}
N 1320 110 1320 120 {lab=s2}
N 1320 120 1320 130 {lab=s2}
C {lab_pin.sym} 1320 120 0 1 {name=l10 lab=s2}
N 1320 190 1320 220 {lab=x}
C {lab_pin.sym} 1180 680 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 1240 680 0 0 {name=l12 lab=s2}
T {bit 2} 1060 -60 0 0 0.25 0.25 {layer=4}
N 1560 80 1580 80 {lab=f3}
N 1580 30 1580 80 {lab=f3}
N 1580 80 1580 130 {lab=f3}
N 1620 30 1620 0 {lab=vdd}
N 1620 130 1620 160 {lab=vss}
N 1620 160 1620 740 {lab=vss}
N 1620 60 1620 80 {lab=g3}
N 1620 80 1620 100 {lab=g3}
N 1620 80 1720 80 {lab=g3}
N 1720 80 1800 80 {lab=g3}
C {lab_pin.sym} 1720 80 0 0 {name=l13 lab=g3}
N 1840 80 1840 50 {lab=vdd}
N 1840 50 1840 0 {lab=vdd}
N 1840 110 1840 120 {lab=s3}
N 1840 120 1840 130 {lab=s3}
C {lab_pin.sym} 1840 120 0 1 {name=l14 lab=s3}
N 1840 190 1840 220 {lab=x}
C {lab_pin.sym} 1700 680 0 0 {name=l15 lab=g3}
C {lab_pin.sym} 1760 680 0 0 {name=l16 lab=s3}
T {bit 3} 1580 -60 0 0 0.25 0.25 {layer=4}
N 2080 80 2100 80 {lab=f4}
N 2100 30 2100 80 {lab=f4}
N 2100 80 2100 130 {lab=f4}
N 2140 30 2140 0 {lab=vdd}
N 2140 130 2140 160 {lab=vss}
N 2140 160 2140 740 {lab=vss}
N 2140 60 2140 80 {lab=g4}
N 2140 80 2140 100 {lab=g4}
N 2140 80 2240 80 {lab=g4}
N 2240 80 2320 80 {lab=g4}
C {lab_pin.sym} 2240 80 0 0 {name=l17 lab=g4}
N 2360 80 2360 50 {lab=vdd}
N 2360 50 2360 0 {lab=vdd}
N 2360 110 2360 120 {lab=s4}
N 2360 120 2360 130 {lab=s4}
C {lab_pin.sym} 2360 120 0 1 {name=l18 lab=s4}
N 2360 190 2360 220 {lab=x}
C {lab_pin.sym} 2220 680 0 0 {name=l19 lab=g4}
C {lab_pin.sym} 2280 680 0 0 {name=l20 lab=s4}
T {bit 4} 2100 -60 0 0 0.25 0.25 {layer=4}
N 2600 80 2620 80 {lab=f5}
N 2620 30 2620 80 {lab=f5}
N 2620 80 2620 130 {lab=f5}
N 2660 30 2660 0 {lab=vdd}
N 2660 130 2660 160 {lab=vss}
N 2660 160 2660 740 {lab=vss}
N 2660 60 2660 80 {lab=g5}
N 2660 80 2660 100 {lab=g5}
N 2660 80 2760 80 {lab=g5}
N 2760 80 2840 80 {lab=g5}
C {lab_pin.sym} 2760 80 0 0 {name=l21 lab=g5}
N 2880 80 2880 50 {lab=vdd}
N 2880 50 2880 0 {lab=vdd}
N 2880 110 2880 120 {lab=s5}
N 2880 120 2880 130 {lab=s5}
C {lab_pin.sym} 2880 120 0 1 {name=l22 lab=s5}
N 2880 190 2880 220 {lab=x}
C {lab_pin.sym} 2740 680 0 0 {name=l23 lab=g5}
C {lab_pin.sym} 2800 680 0 0 {name=l24 lab=s5}
T {bit 5} 2620 -60 0 0 0.25 0.25 {layer=4}
N 3120 80 3140 80 {lab=f6}
N 3140 30 3140 80 {lab=f6}
N 3140 80 3140 130 {lab=f6}
N 3180 30 3180 0 {lab=vdd}
N 3180 130 3180 160 {lab=vss}
N 3180 160 3180 740 {lab=vss}
N 3180 60 3180 80 {lab=g6}
N 3180 80 3180 100 {lab=g6}
N 3180 80 3280 80 {lab=g6}
N 3280 80 3360 80 {lab=g6}
C {lab_pin.sym} 3280 80 0 0 {name=l25 lab=g6}
N 3400 80 3400 50 {lab=vdd}
N 3400 50 3400 0 {lab=vdd}
N 3400 110 3400 120 {lab=s6}
N 3400 120 3400 130 {lab=s6}
C {lab_pin.sym} 3400 120 0 1 {name=l26 lab=s6}
N 3400 190 3400 220 {lab=x}
C {lab_pin.sym} 3260 680 0 0 {name=l27 lab=g6}
C {lab_pin.sym} 3320 680 0 0 {name=l28 lab=s6}
T {bit 6} 3140 -60 0 0 0.25 0.25 {layer=4}
N 3640 80 3660 80 {lab=f7}
N 3660 30 3660 80 {lab=f7}
N 3660 80 3660 130 {lab=f7}
N 3700 30 3700 0 {lab=vdd}
N 3700 130 3700 160 {lab=vss}
N 3700 160 3700 740 {lab=vss}
N 3700 60 3700 80 {lab=g7}
N 3700 80 3700 100 {lab=g7}
N 3700 80 3800 80 {lab=g7}
N 3800 80 3880 80 {lab=g7}
C {lab_pin.sym} 3800 80 0 0 {name=l29 lab=g7}
N 3920 80 3920 50 {lab=vdd}
N 3920 50 3920 0 {lab=vdd}
N 3920 110 3920 120 {lab=s7}
N 3920 120 3920 130 {lab=s7}
C {lab_pin.sym} 3920 120 0 1 {name=l30 lab=s7}
N 3920 190 3920 220 {lab=x}
C {lab_pin.sym} 3780 680 0 0 {name=l31 lab=g7}
C {lab_pin.sym} 3840 680 0 0 {name=l32 lab=s7}
T {bit 7} 3660 -60 0 0 0.25 0.25 {layer=4}
N 4160 80 4180 80 {lab=f8}
N 4180 30 4180 80 {lab=f8}
N 4180 80 4180 130 {lab=f8}
N 4220 30 4220 0 {lab=vdd}
N 4220 130 4220 160 {lab=vss}
N 4220 160 4220 740 {lab=vss}
N 4220 60 4220 80 {lab=g8}
N 4220 80 4220 100 {lab=g8}
N 4220 80 4320 80 {lab=g8}
N 4320 80 4400 80 {lab=g8}
C {lab_pin.sym} 4320 80 0 0 {name=l33 lab=g8}
N 4440 80 4440 50 {lab=vdd}
N 4440 50 4440 0 {lab=vdd}
N 4440 110 4440 120 {lab=s8}
N 4440 120 4440 130 {lab=s8}
C {lab_pin.sym} 4440 120 0 1 {name=l34 lab=s8}
N 4440 190 4440 220 {lab=x}
C {lab_pin.sym} 4300 680 0 0 {name=l35 lab=g8}
C {lab_pin.sym} 4360 680 0 0 {name=l36 lab=s8}
T {bit 8} 4180 -60 0 0 0.25 0.25 {layer=4}
N 4680 80 4700 80 {lab=f9}
N 4700 30 4700 80 {lab=f9}
N 4700 80 4700 130 {lab=f9}
N 4740 30 4740 0 {lab=vdd}
N 4740 130 4740 160 {lab=vss}
N 4740 160 4740 740 {lab=vss}
N 4740 60 4740 80 {lab=g9}
N 4740 80 4740 100 {lab=g9}
N 4740 80 4840 80 {lab=g9}
N 4840 80 4920 80 {lab=g9}
C {lab_pin.sym} 4840 80 0 0 {name=l37 lab=g9}
N 4960 80 4960 50 {lab=vdd}
N 4960 50 4960 0 {lab=vdd}
N 4960 110 4960 120 {lab=s9}
N 4960 120 4960 130 {lab=s9}
C {lab_pin.sym} 4960 120 0 1 {name=l38 lab=s9}
N 4960 190 4960 220 {lab=x}
C {lab_pin.sym} 4820 680 0 0 {name=l39 lab=g9}
C {lab_pin.sym} 4880 680 0 0 {name=l40 lab=s9}
T {bit 9} 4700 -60 0 0 0.25 0.25 {layer=4}
N 5280 130 5280 0 {lab=vdd}
N 5280 190 5280 220 {lab=x}
N 5440 280 5440 740 {lab=vss}
N 5580 250 5540 250 {lab=g}
C {lab_pin.sym} 5540 250 0 0 {name=l41 lab=g}
C {lab_pin.sym} 5620 250 0 1 {name=l42 lab=vdd}
N 5620 280 5620 320 {lab=rail1}
N 5620 320 5620 350 {lab=rail1}
N 5620 320 5760 320 {lab=rail1}
N 5620 410 5620 440 {lab=rail2}
N 5620 440 5760 440 {lab=rail2}
C {lab_pin.sym} 5360 220 0 0 {name=l43 lab=x}
T {sense network and pass device} 5200 -60 0 0 0.25 0.25 {layer=4}
N 6320 60 6320 30 {lab=vdd}
N 6320 30 6320 0 {lab=vdd}
N 7040 60 7040 30 {lab=vdd}
N 7040 30 7040 0 {lab=vdd}
C {lab_pin.sym} 6320 140 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 7040 140 0 1 {name=l45 lab=vdd}
N 6320 90 6320 100 {lab=pa}
N 6320 100 6320 110 {lab=pa}
C {lab_pin.sym} 6320 100 0 0 {name=l46 lab=pa}
N 7040 90 7040 100 {lab=pb}
N 7040 100 7040 110 {lab=pb}
C {lab_pin.sym} 7040 100 0 1 {name=l47 lab=pb}
N 6360 60 6360 100 {lab=a}
N 6360 100 6360 140 {lab=a}
N 6360 140 6360 190 {lab=a}
N 7000 60 7000 100 {lab=a}
N 7000 100 7000 140 {lab=a}
N 6360 100 6680 100 {lab=a}
N 6680 100 7000 100 {lab=a}
C {lab_pin.sym} 6680 100 0 1 {name=l48 lab=a}
N 6320 170 6320 190 {lab=a}
N 6320 190 6320 210 {lab=a}
N 6320 190 6360 190 {lab=a}
N 7040 170 7040 190 {lab=o}
N 7040 190 7040 210 {lab=o}
C {lab_pin.sym} 6320 240 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 7040 240 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 6320 320 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 7040 320 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 6320 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 7040 400 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 6320 480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 7040 480 0 0 {name=l56 lab=vss}
N 6320 270 6320 280 {lab=ia1}
N 6320 280 6320 290 {lab=ia1}
C {lab_pin.sym} 6320 280 0 1 {name=l57 lab=ia1}
N 7040 270 7040 280 {lab=ib1}
N 7040 280 7040 290 {lab=ib1}
C {lab_pin.sym} 7040 280 0 0 {name=l58 lab=ib1}
N 6320 350 6320 360 {lab=ia2}
N 6320 360 6320 370 {lab=ia2}
C {lab_pin.sym} 6320 360 0 1 {name=l59 lab=ia2}
N 7040 350 7040 360 {lab=ib2}
N 7040 360 7040 370 {lab=ib2}
C {lab_pin.sym} 7040 360 0 0 {name=l60 lab=ib2}
N 6320 430 6320 440 {lab=ia3}
N 6320 440 6320 450 {lab=ia3}
C {lab_pin.sym} 6320 440 0 1 {name=l61 lab=ia3}
N 7040 430 7040 440 {lab=ib3}
N 7040 440 7040 450 {lab=ib3}
C {lab_pin.sym} 7040 440 0 0 {name=l62 lab=ib3}
N 6280 220 6280 240 {lab=x}
N 6280 240 6280 320 {lab=x}
N 6280 320 6280 400 {lab=x}
N 6280 400 6280 480 {lab=x}
N 7080 240 7080 320 {lab=ibias_p}
N 7080 320 7080 360 {lab=ibias_p}
N 7080 360 7080 400 {lab=ibias_p}
N 7080 400 7080 480 {lab=ibias_p}
N 7080 360 7140 360 {lab=ibias_p}
N 6320 510 6320 530 {lab=t}
N 6320 530 6420 530 {lab=t}
N 6420 530 6680 530 {lab=t}
N 6680 530 7040 530 {lab=t}
N 7040 530 7040 510 {lab=t}
C {lab_pin.sym} 6420 530 0 1 {name=l63 lab=t}
N 6680 530 6680 560 {lab=t}
C {lab_pin.sym} 6680 590 0 0 {name=l64 lab=vss}
N 6680 620 6680 635 {lab=n8}
N 6680 635 6680 650 {lab=n8}
C {lab_pin.sym} 6680 635 0 0 {name=l65 lab=n8}
N 6680 710 6680 740 {lab=vss}
T {error amplifier} 6200 -60 0 0 0.25 0.25 {layer=4}
N 7260 60 7260 30 {lab=vdd}
N 7260 30 7260 0 {lab=vdd}
N 7180 60 7220 60 {lab=en}
N 7560 60 7560 30 {lab=vdd}
N 7560 30 7560 0 {lab=vdd}
C {lab_pin.sym} 7560 140 0 1 {name=l66 lab=vdd}
N 7560 90 7560 100 {lab=pc}
N 7560 100 7560 110 {lab=pc}
C {lab_pin.sym} 7560 100 0 1 {name=l67 lab=pc}
N 7040 190 7160 190 {lab=o}
N 7160 190 7260 190 {lab=o}
N 7260 190 7460 190 {lab=o}
N 7460 190 7500 190 {lab=o}
N 7260 90 7260 190 {lab=o}
C {lab_pin.sym} 7160 190 0 1 {name=l68 lab=o}
N 7500 190 7500 100 {lab=o}
N 7500 100 7520 100 {lab=o}
N 7520 60 7520 100 {lab=o}
N 7520 100 7520 140 {lab=o}
N 7460 190 7460 220 {lab=o}
N 7460 280 7460 310 {lab=oz}
N 7460 310 7460 340 {lab=oz}
C {lab_pin.sym} 7460 310 0 1 {name=l69 lab=oz}
N 7460 400 7460 420 {lab=g}
N 7460 420 7560 420 {lab=g}
N 7560 170 7560 240 {lab=g}
N 7560 240 7560 420 {lab=g}
N 7560 420 7560 560 {lab=g}
C {lab_pin.sym} 7560 590 0 1 {name=l70 lab=vss}
N 7560 620 7560 635 {lab=n10}
N 7560 635 7560 650 {lab=n10}
C {lab_pin.sym} 7560 635 0 1 {name=l71 lab=n10}
N 7560 710 7560 740 {lab=vss}
N 6720 590 7120 590 {lab=ibias_n}
N 7120 590 7520 590 {lab=ibias_n}
N 7080 640 7120 640 {lab=ibias_n}
N 7120 640 7120 590 {lab=ibias_n}
N 8000 60 8000 30 {lab=vdd}
N 8000 30 8000 0 {lab=vdd}
N 7920 60 7960 60 {lab=en}
C {lab_pin.sym} 7920 60 0 0 {name=l72 lab=en}
N 8000 90 8000 240 {lab=g}
N 8000 240 7560 240 {lab=g}
N 8000 240 8080 240 {lab=g}
C {lab_pin.sym} 8080 240 0 1 {name=l73 lab=g}
T {second stage and enable} 7200 -60 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 8280 680 0 0 {name=l74 lab=x}
C {lab_pin.sym} 8360 680 0 0 {name=l75 lab=g}
C {lab_pin.sym} 8440 680 0 0 {name=l76 lab=a}
C {lab_pin.sym} 8520 680 0 0 {name=l77 lab=o}
C {lab_pin.sym} 8600 680 0 0 {name=l78 lab=t}
C {lab_pin.sym} 8680 680 0 0 {name=l79 lab=ia1}
C {lab_pin.sym} 8760 680 0 0 {name=l80 lab=ia2}
C {lab_pin.sym} 8840 680 0 0 {name=l81 lab=ia3}
C {lab_pin.sym} 8920 680 0 0 {name=l82 lab=ib1}
C {lab_pin.sym} 9000 680 0 0 {name=l83 lab=ib2}
C {lab_pin.sym} 9080 680 0 0 {name=l84 lab=ib3}
C {lab_pin.sym} 9160 680 0 0 {name=l85 lab=pa}
C {lab_pin.sym} 9240 680 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 9320 680 0 0 {name=l87 lab=pc}
C {lab_pin.sym} 9400 680 0 0 {name=l88 lab=n8}
C {lab_pin.sym} 9480 680 0 0 {name=l89 lab=n10}
C {lab_pin.sym} 9560 680 0 0 {name=l90 lab=oz}
T {wire loads} 8240 620 0 0 0.25 0.25 {layer=4}
N -100 0 60 0 {lab=vdd}
N 60 0 280 0 {lab=vdd}
N 280 0 580 0 {lab=vdd}
N 580 0 800 0 {lab=vdd}
N 800 0 1100 0 {lab=vdd}
N 1100 0 1320 0 {lab=vdd}
N 1320 0 1620 0 {lab=vdd}
N 1620 0 1840 0 {lab=vdd}
N 1840 0 2140 0 {lab=vdd}
N 2140 0 2360 0 {lab=vdd}
N 2360 0 2660 0 {lab=vdd}
N 2660 0 2880 0 {lab=vdd}
N 2880 0 3180 0 {lab=vdd}
N 3180 0 3400 0 {lab=vdd}
N 3400 0 3700 0 {lab=vdd}
N 3700 0 3920 0 {lab=vdd}
N 3920 0 4220 0 {lab=vdd}
N 4220 0 4440 0 {lab=vdd}
N 4440 0 4740 0 {lab=vdd}
N 4740 0 4960 0 {lab=vdd}
N 4960 0 5280 0 {lab=vdd}
N 5280 0 6320 0 {lab=vdd}
N 6320 0 7040 0 {lab=vdd}
N 7040 0 7260 0 {lab=vdd}
N 7260 0 7560 0 {lab=vdd}
N 7560 0 8000 0 {lab=vdd}
N -100 740 60 740 {lab=vss}
N 60 740 140 740 {lab=vss}
N 140 740 200 740 {lab=vss}
N 200 740 580 740 {lab=vss}
N 580 740 660 740 {lab=vss}
N 660 740 720 740 {lab=vss}
N 720 740 1100 740 {lab=vss}
N 1100 740 1180 740 {lab=vss}
N 1180 740 1240 740 {lab=vss}
N 1240 740 1620 740 {lab=vss}
N 1620 740 1700 740 {lab=vss}
N 1700 740 1760 740 {lab=vss}
N 1760 740 2140 740 {lab=vss}
N 2140 740 2220 740 {lab=vss}
N 2220 740 2280 740 {lab=vss}
N 2280 740 2660 740 {lab=vss}
N 2660 740 2740 740 {lab=vss}
N 2740 740 2800 740 {lab=vss}
N 2800 740 3180 740 {lab=vss}
N 3180 740 3260 740 {lab=vss}
N 3260 740 3320 740 {lab=vss}
N 3320 740 3700 740 {lab=vss}
N 3700 740 3780 740 {lab=vss}
N 3780 740 3840 740 {lab=vss}
N 3840 740 4220 740 {lab=vss}
N 4220 740 4300 740 {lab=vss}
N 4300 740 4360 740 {lab=vss}
N 4360 740 4740 740 {lab=vss}
N 4740 740 4820 740 {lab=vss}
N 4820 740 4880 740 {lab=vss}
N 4880 740 5440 740 {lab=vss}
N 5440 740 6680 740 {lab=vss}
N 6680 740 7560 740 {lab=vss}
N 7560 740 8280 740 {lab=vss}
N 8280 740 8360 740 {lab=vss}
N 8360 740 8440 740 {lab=vss}
N 8440 740 8520 740 {lab=vss}
N 8520 740 8600 740 {lab=vss}
N 8600 740 8680 740 {lab=vss}
N 8680 740 8760 740 {lab=vss}
N 8760 740 8840 740 {lab=vss}
N 8840 740 8920 740 {lab=vss}
N 8920 740 9000 740 {lab=vss}
N 9000 740 9080 740 {lab=vss}
N 9080 740 9160 740 {lab=vss}
N 9160 740 9240 740 {lab=vss}
N 9240 740 9320 740 {lab=vss}
N 9320 740 9400 740 {lab=vss}
N 9400 740 9480 740 {lab=vss}
N 9480 740 9560 740 {lab=vss}
N 280 220 800 220 {lab=x}
N 800 220 1320 220 {lab=x}
N 1320 220 1840 220 {lab=x}
N 1840 220 2360 220 {lab=x}
N 2360 220 2880 220 {lab=x}
N 2880 220 3400 220 {lab=x}
N 3400 220 3920 220 {lab=x}
N 3920 220 4440 220 {lab=x}
N 4440 220 4960 220 {lab=x}
N 4960 220 5280 220 {lab=x}
N 5280 220 5360 220 {lab=x}
N 5360 220 5440 220 {lab=x}
N 5440 220 5620 220 {lab=x}
N 5620 220 6280 220 {lab=x}
