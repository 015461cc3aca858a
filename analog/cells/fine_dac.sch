v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_dac (edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 80 0 0 {name=p1 lab=f0}
C {ipin.sym} 560 80 0 0 {name=p2 lab=f1}
C {ipin.sym} 1120 80 0 0 {name=p3 lab=f2}
C {ipin.sym} 1680 80 0 0 {name=p4 lab=f3}
C {ipin.sym} 2240 80 0 0 {name=p5 lab=f4}
C {ipin.sym} 2800 80 0 0 {name=p6 lab=f5}
C {ipin.sym} 3360 80 0 0 {name=p7 lab=f6}
C {ipin.sym} 3920 80 0 0 {name=p8 lab=f7}
C {ipin.sym} 4480 80 0 0 {name=p9 lab=f8}
C {ipin.sym} 5040 80 0 0 {name=p10 lab=f9}
C {ipin.sym} 7580 60 0 0 {name=p11 lab=en}
C {ipin.sym} 7480 640 0 0 {name=p12 lab=ibias_n}
C {ipin.sym} 7540 360 2 0 {name=p13 lab=ibias_p}
C {opin.sym} 6280 320 0 0 {name=p14 lab=rail1}
C {ipin.sym} 6280 440 2 0 {name=p15 lab=rail2}
C {iopin.sym} -100 0 2 0 {name=p16 lab=vdd}
C {iopin.sym} -100 740 2 0 {name=p17 lab=vss}
C {asap7/res.sym} 5680 160 0 0 {name=R1 value=105 why="fixed share of the rail current, about 0.11 V across it"}
C {asap7/pfet_lvt.sym} 6120 250 2 1 {name=N1 l=21n nfin=3200 why="pass device, wide so the loop keeps its gain with 30 mV from x to the rail (ss -40 C)"}
C {asap7/res.sym} 6140 380 0 0 {name=R50 value=10 why="ties rail2 to rail1 within about 7 mV; two pass devices split the current unevenly between corners"}
C {asap7/cap.sym} 5840 250 0 0 {name=C1 value=200f why="holds x against the rail's second-harmonic current"}
C {asap7/nfet_lvt.sym} 6700 240 0 0 {name=N2 l=21n nfin=256 why="input on x, a stack of 4: each device draws its own offset, so the pair's offset falls by about 2"}
C {asap7/nfet_lvt.sym} 6700 320 0 0 {name=N3 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 6700 400 0 0 {name=N4 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 6700 480 0 0 {name=N5 l=21n nfin=256 why="as N2"}
C {asap7/nfet_lvt.sym} 7460 240 0 1 {name=N6 l=21n nfin=256 why="input on the reference level, as the stack on x"}
C {asap7/nfet_lvt.sym} 7460 320 0 1 {name=N7 l=21n nfin=256 why="as N6"}
C {asap7/nfet_lvt.sym} 7460 400 0 1 {name=N8 l=21n nfin=256 why="as N6"}
C {asap7/nfet_lvt.sym} 7460 480 0 1 {name=N9 l=21n nfin=256 why="as N6"}
C {asap7/pfet_lvt.sym} 6740 140 2 0 {name=N10 l=21n nfin=128 why="load diode, lower half of a stack of two"}
C {asap7/pfet_lvt.sym} 6740 60 2 0 {name=N11 l=21n nfin=128 why="upper half; the stack halves the load's share of the offset"}
C {asap7/pfet_lvt.sym} 7420 140 2 1 {name=N12 l=21n nfin=128 why="load mirror, the first stage's output"}
C {asap7/pfet_lvt.sym} 7420 60 2 1 {name=N13 l=21n nfin=128 why="upper half"}
C {asap7/nfet_lvt.sym} 7100 590 0 1 {name=N14 l=21n nfin=16 why="tail, about 40 uA, for the first stage's gm"}
C {asap7/res.sym} 7080 680 0 0 {name=R2 value=1.25k why="degeneration, 50 mV, the most the pair's headroom allows at ss -40 C"}
C {asap7/pfet_lvt.sym} 7940 140 2 1 {name=N15 l=21n nfin=512 why="second stage, four times the load for four times its current, so the amplifier has no systematic offset"}
C {asap7/pfet_lvt.sym} 7940 60 2 1 {name=N16 l=21n nfin=512 why="upper half"}
C {asap7/nfet_lvt.sym} 7940 590 0 0 {name=N17 l=21n nfin=32 why="second-stage sink, about 80 uA, so the pass device's gate slews fast and its pole stays above the loop's unity gain"}
C {asap7/res.sym} 7960 680 0 0 {name=R3 value=625 why="as R2"}
C {asap7/cap.sym} 7860 370 2 0 {name=C2 value=35f why="Miller compensation"}
C {asap7/pfet_lvt.sym} 8380 60 2 1 {name=N18 l=21n nfin=4 why="opens the pass device while disabled"}
C {asap7/pfet_lvt.sym} 7640 60 2 1 {name=N19 l=21n nfin=1 why="holds the second stage off while disabled"}
C {asap7/nfet_lvt.sym} 40 130 0 0 {name=N20 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 40 30 2 1 {name=N21 l=21n nfin=1 why="as N20"}
C {asap7/pfet_lvt.sym} 300 80 2 1 {name=N22 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 320 160 0 0 {name=R4 value=519.7k why="1 LSB"}
C {asap7/nfet_lvt.sym} 600 130 0 0 {name=N23 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 600 30 2 1 {name=N24 l=21n nfin=1 why="as N23"}
C {asap7/pfet_lvt.sym} 860 80 2 1 {name=N25 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 880 160 0 0 {name=R5 value=259.8k why="2 LSB"}
C {asap7/nfet_lvt.sym} 1160 130 0 0 {name=N26 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 1160 30 2 1 {name=N27 l=21n nfin=1 why="as N26"}
C {asap7/pfet_lvt.sym} 1420 80 2 1 {name=N28 l=21n nfin=1 why="far below the bit's resistance"}
C {asap7/res.sym} 1440 160 0 0 {name=R6 value=129.9k why="4 LSB"}
C {asap7/nfet_lvt.sym} 1720 130 0 0 {name=N29 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 1720 30 2 1 {name=N30 l=21n nfin=1 why="as N29"}
C {asap7/pfet_lvt.sym} 1980 80 2 1 {name=N31 l=21n nfin=3 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 2000 160 0 0 {name=R7 value=64.96k why="8 LSB"}
C {asap7/nfet_lvt.sym} 2280 130 0 0 {name=N32 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 2280 30 2 1 {name=N33 l=21n nfin=1 why="as N32"}
C {asap7/pfet_lvt.sym} 2540 80 2 1 {name=N34 l=21n nfin=5 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 2560 160 0 0 {name=R8 value=32.48k why="16 LSB"}
C {asap7/nfet_lvt.sym} 2840 130 0 0 {name=N35 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 2840 30 2 1 {name=N36 l=21n nfin=1 why="as N35"}
C {asap7/pfet_lvt.sym} 3100 80 2 1 {name=N37 l=21n nfin=10 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 3120 160 0 0 {name=R9 value=16.24k why="32 LSB"}
C {asap7/nfet_lvt.sym} 3400 130 0 0 {name=N38 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 3400 30 2 1 {name=N39 l=21n nfin=1 why="as N38"}
C {asap7/pfet_lvt.sym} 3660 80 2 1 {name=N40 l=21n nfin=19 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 3680 160 0 0 {name=R10 value=8.12k why="64 LSB"}
C {asap7/nfet_lvt.sym} 3960 130 0 0 {name=N41 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 3960 30 2 1 {name=N42 l=21n nfin=1 why="as N41"}
C {asap7/pfet_lvt.sym} 4220 80 2 1 {name=N43 l=21n nfin=38 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 4240 160 0 0 {name=R11 value=4.06k why="128 LSB"}
C {asap7/nfet_lvt.sym} 4520 130 0 0 {name=N44 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 4520 30 2 1 {name=N45 l=21n nfin=1 why="as N44"}
C {asap7/pfet_lvt.sym} 4780 80 2 1 {name=N46 l=21n nfin=75 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 4800 160 0 0 {name=R12 value=2.03k why="256 LSB"}
C {asap7/nfet_lvt.sym} 5080 130 0 0 {name=N47 l=21n nfin=1 why="inverts the code bit, since the switch closes on a low gate"}
C {asap7/pfet_lvt.sym} 5080 30 2 1 {name=N48 l=21n nfin=1 why="as N47"}
C {asap7/pfet_lvt.sym} 5340 80 2 1 {name=N49 l=21n nfin=150 why="scaled with the bit, about 5% of its resistance"}
C {asap7/res.sym} 5360 160 0 0 {name=R13 value=1.015k why="512 LSB"}
C {asap7/wire_load.sym} 8680 710 0 0 {name=Cw_x}
C {asap7/wire_load.sym} 8760 710 0 0 {name=Cw_g}
C {asap7/wire_load.sym} 8840 710 0 0 {name=Cw_a}
C {asap7/wire_load.sym} 8920 710 0 0 {name=Cw_o}
C {asap7/wire_load.sym} 9000 710 0 0 {name=Cw_t}
C {asap7/wire_load.sym} 9080 710 0 0 {name=Cw_ia1}
C {asap7/wire_load.sym} 9160 710 0 0 {name=Cw_ia2}
C {asap7/wire_load.sym} 9240 710 0 0 {name=Cw_ia3}
C {asap7/wire_load.sym} 9320 710 0 0 {name=Cw_ib1}
C {asap7/wire_load.sym} 9400 710 0 0 {name=Cw_ib2}
C {asap7/wire_load.sym} 9480 710 0 0 {name=Cw_ib3}
C {asap7/wire_load.sym} 9560 710 0 0 {name=Cw_pa}
C {asap7/wire_load.sym} 9640 710 0 0 {name=Cw_pb}
C {asap7/wire_load.sym} 9720 710 0 0 {name=Cw_pc}
C {asap7/wire_load.sym} 9800 710 0 0 {name=Cw_n8}
C {asap7/wire_load.sym} 9880 710 0 0 {name=Cw_n10}
C {asap7/wire_load.sym} 140 710 0 0 {name=Cw_g0}
C {asap7/wire_load.sym} 700 710 0 0 {name=Cw_g1}
C {asap7/wire_load.sym} 1260 710 0 0 {name=Cw_g2}
C {asap7/wire_load.sym} 1820 710 0 0 {name=Cw_g3}
C {asap7/wire_load.sym} 2380 710 0 0 {name=Cw_g4}
C {asap7/wire_load.sym} 2940 710 0 0 {name=Cw_g5}
C {asap7/wire_load.sym} 3500 710 0 0 {name=Cw_g6}
C {asap7/wire_load.sym} 4060 710 0 0 {name=Cw_g7}
C {asap7/wire_load.sym} 4620 710 0 0 {name=Cw_g8}
C {asap7/wire_load.sym} 5180 710 0 0 {name=Cw_g9}
C {asap7/wire_load.sym} 200 710 0 0 {name=Cw_s0}
C {asap7/wire_load.sym} 760 710 0 0 {name=Cw_s1}
C {asap7/wire_load.sym} 1320 710 0 0 {name=Cw_s2}
C {asap7/wire_load.sym} 1880 710 0 0 {name=Cw_s3}
C {asap7/wire_load.sym} 2440 710 0 0 {name=Cw_s4}
C {asap7/wire_load.sym} 3000 710 0 0 {name=Cw_s5}
C {asap7/wire_load.sym} 3560 710 0 0 {name=Cw_s6}
C {asap7/wire_load.sym} 4120 710 0 0 {name=Cw_s7}
C {asap7/wire_load.sym} 4680 710 0 0 {name=Cw_s8}
C {asap7/wire_load.sym} 5240 710 0 0 {name=Cw_s9}
C {asap7/res.sym} 7860 250 2 0 {name=R51 value=2.5k why="nulling resistor in series with C2; damps the servo's ringing after a fine step"}
C {asap7/wire_load.sym} 9960 710 0 0 {name=Cw_oz}
N 0 80 20 80 {lab=f0}
N 20 30 20 80 {lab=f0}
N 20 80 20 130 {lab=f0}
N 60 30 60 0 {lab=vdd}
N 60 130 60 160 {lab=vss}
N 60 160 60 740 {lab=vss}
N 60 60 60 80 {lab=g0}
N 60 80 60 100 {lab=g0}
N 60 80 160 80 {lab=g0}
N 160 80 280 80 {lab=g0}
C {lab_pin.sym} 160 80 0 0 {name=l1 lab=g0}
N 320 80 320 50 {lab=vdd}
N 320 50 320 0 {lab=vdd}
N 320 110 320 120 {lab=s0}
N 320 120 320 130 {lab=s0}
C {lab_pin.sym} 320 120 0 1 {name=l2 lab=s0}
N 320 190 320 220 {lab=x}
C {lab_pin.sym} 140 680 0 0 {name=l3 lab=g0}
C {lab_pin.sym} 200 680 0 0 {name=l4 lab=s0}
T {bit 0} 20 -60 0 0 0.25 0.25 {layer=4}
N 560 80 580 80 {lab=f1}
N 580 30 580 80 {lab=f1}
N 580 80 580 130 {lab=f1}
N 620 30 620 0 {lab=vdd}
N 620 130 620 160 {lab=vss}
N 620 160 620 740 {lab=vss}
N 620 60 620 80 {lab=g1}
N 620 80 620 100 {lab=g1}
N 620 80 720 80 {lab=g1}
N 720 80 840 80 {lab=g1}
C {lab_pin.sym} 720 80 0 0 {name=l5 lab=g1}
N 880 80 880 50 {lab=vdd}
N 880 50 880 0 {lab=vdd}
N 880 110 880 120 {lab=s1}
N 880 120 880 130 {lab=s1}
C {lab_pin.sym} 880 120 0 1 {name=l6 lab=s1}
N 880 190 880 220 {lab=x}
C {lab_pin.sym} 700 680 0 0 {name=l7 lab=g1}
C {lab_pin.sym} 760 680 0 0 {name=l8 lab=s1}
T {bit 1} 580 -60 0 0 0.25 0.25 {layer=4}
N 1120 80 1140 80 {lab=f2}
N 1140 30 1140 80 {lab=f2}
N 1140 80 1140 130 {lab=f2}
N 1180 30 1180 0 {lab=vdd}
N 1180 130 1180 160 {lab=vss}
N 1180 160 1180 740 {lab=vss}
N 1180 60 1180 80 {lab=g2}
N 1180 80 1180 100 {lab=g2}
N 1180 80 1280 80 {lab=g2}
N 1280 80 1400 80 {lab=g2}
C {lab_pin.sym} 1280 80 0 0 {name=l9 lab=g2}
N 1440 80 1440 50 {lab=vdd}
N 1440 50 1440 0 {lab=vdd}
N 1440 110 1440 120 {lab=s2}
N 1440 120 1440 130 {lab=s2}
C {lab_pin.sym} 1440 120 0 1 {name=l10 lab=s2}
N 1440 190 1440 220 {lab=x}
C {lab_pin.sym} 1260 680 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 1320 680 0 0 {name=l12 lab=s2}
T {bit 2} 1140 -60 0 0 0.25 0.25 {layer=4}
N 1680 80 1700 80 {lab=f3}
N 1700 30 1700 80 {lab=f3}
N 1700 80 1700 130 {lab=f3}
N 1740 30 1740 0 {lab=vdd}
N 1740 130 1740 160 {lab=vss}
N 1740 160 1740 740 {lab=vss}
N 1740 60 1740 80 {lab=g3}
N 1740 80 1740 100 {lab=g3}
N 1740 80 1840 80 {lab=g3}
N 1840 80 1960 80 {lab=g3}
C {lab_pin.sym} 1840 80 0 0 {name=l13 lab=g3}
N 2000 80 2000 50 {lab=vdd}
N 2000 50 2000 0 {lab=vdd}
N 2000 110 2000 120 {lab=s3}
N 2000 120 2000 130 {lab=s3}
C {lab_pin.sym} 2000 120 0 1 {name=l14 lab=s3}
N 2000 190 2000 220 {lab=x}
C {lab_pin.sym} 1820 680 0 0 {name=l15 lab=g3}
C {lab_pin.sym} 1880 680 0 0 {name=l16 lab=s3}
T {bit 3} 1700 -60 0 0 0.25 0.25 {layer=4}
N 2240 80 2260 80 {lab=f4}
N 2260 30 2260 80 {lab=f4}
N 2260 80 2260 130 {lab=f4}
N 2300 30 2300 0 {lab=vdd}
N 2300 130 2300 160 {lab=vss}
N 2300 160 2300 740 {lab=vss}
N 2300 60 2300 80 {lab=g4}
N 2300 80 2300 100 {lab=g4}
N 2300 80 2400 80 {lab=g4}
N 2400 80 2520 80 {lab=g4}
C {lab_pin.sym} 2400 80 0 0 {name=l17 lab=g4}
N 2560 80 2560 50 {lab=vdd}
N 2560 50 2560 0 {lab=vdd}
N 2560 110 2560 120 {lab=s4}
N 2560 120 2560 130 {lab=s4}
C {lab_pin.sym} 2560 120 0 1 {name=l18 lab=s4}
N 2560 190 2560 220 {lab=x}
C {lab_pin.sym} 2380 680 0 0 {name=l19 lab=g4}
C {lab_pin.sym} 2440 680 0 0 {name=l20 lab=s4}
T {bit 4} 2260 -60 0 0 0.25 0.25 {layer=4}
N 2800 80 2820 80 {lab=f5}
N 2820 30 2820 80 {lab=f5}
N 2820 80 2820 130 {lab=f5}
N 2860 30 2860 0 {lab=vdd}
N 2860 130 2860 160 {lab=vss}
N 2860 160 2860 740 {lab=vss}
N 2860 60 2860 80 {lab=g5}
N 2860 80 2860 100 {lab=g5}
N 2860 80 2960 80 {lab=g5}
N 2960 80 3080 80 {lab=g5}
C {lab_pin.sym} 2960 80 0 0 {name=l21 lab=g5}
N 3120 80 3120 50 {lab=vdd}
N 3120 50 3120 0 {lab=vdd}
N 3120 110 3120 120 {lab=s5}
N 3120 120 3120 130 {lab=s5}
C {lab_pin.sym} 3120 120 0 1 {name=l22 lab=s5}
N 3120 190 3120 220 {lab=x}
C {lab_pin.sym} 2940 680 0 0 {name=l23 lab=g5}
C {lab_pin.sym} 3000 680 0 0 {name=l24 lab=s5}
T {bit 5} 2820 -60 0 0 0.25 0.25 {layer=4}
N 3360 80 3380 80 {lab=f6}
N 3380 30 3380 80 {lab=f6}
N 3380 80 3380 130 {lab=f6}
N 3420 30 3420 0 {lab=vdd}
N 3420 130 3420 160 {lab=vss}
N 3420 160 3420 740 {lab=vss}
N 3420 60 3420 80 {lab=g6}
N 3420 80 3420 100 {lab=g6}
N 3420 80 3520 80 {lab=g6}
N 3520 80 3640 80 {lab=g6}
C {lab_pin.sym} 3520 80 0 0 {name=l25 lab=g6}
N 3680 80 3680 50 {lab=vdd}
N 3680 50 3680 0 {lab=vdd}
N 3680 110 3680 120 {lab=s6}
N 3680 120 3680 130 {lab=s6}
C {lab_pin.sym} 3680 120 0 1 {name=l26 lab=s6}
N 3680 190 3680 220 {lab=x}
C {lab_pin.sym} 3500 680 0 0 {name=l27 lab=g6}
C {lab_pin.sym} 3560 680 0 0 {name=l28 lab=s6}
T {bit 6} 3380 -60 0 0 0.25 0.25 {layer=4}
N 3920 80 3940 80 {lab=f7}
N 3940 30 3940 80 {lab=f7}
N 3940 80 3940 130 {lab=f7}
N 3980 30 3980 0 {lab=vdd}
N 3980 130 3980 160 {lab=vss}
N 3980 160 3980 740 {lab=vss}
N 3980 60 3980 80 {lab=g7}
N 3980 80 3980 100 {lab=g7}
N 3980 80 4080 80 {lab=g7}
N 4080 80 4200 80 {lab=g7}
C {lab_pin.sym} 4080 80 0 0 {name=l29 lab=g7}
N 4240 80 4240 50 {lab=vdd}
N 4240 50 4240 0 {lab=vdd}
N 4240 110 4240 120 {lab=s7}
N 4240 120 4240 130 {lab=s7}
C {lab_pin.sym} 4240 120 0 1 {name=l30 lab=s7}
N 4240 190 4240 220 {lab=x}
C {lab_pin.sym} 4060 680 0 0 {name=l31 lab=g7}
C {lab_pin.sym} 4120 680 0 0 {name=l32 lab=s7}
T {bit 7} 3940 -60 0 0 0.25 0.25 {layer=4}
N 4480 80 4500 80 {lab=f8}
N 4500 30 4500 80 {lab=f8}
N 4500 80 4500 130 {lab=f8}
N 4540 30 4540 0 {lab=vdd}
N 4540 130 4540 160 {lab=vss}
N 4540 160 4540 740 {lab=vss}
N 4540 60 4540 80 {lab=g8}
N 4540 80 4540 100 {lab=g8}
N 4540 80 4640 80 {lab=g8}
N 4640 80 4760 80 {lab=g8}
C {lab_pin.sym} 4640 80 0 0 {name=l33 lab=g8}
N 4800 80 4800 50 {lab=vdd}
N 4800 50 4800 0 {lab=vdd}
N 4800 110 4800 120 {lab=s8}
N 4800 120 4800 130 {lab=s8}
C {lab_pin.sym} 4800 120 0 1 {name=l34 lab=s8}
N 4800 190 4800 220 {lab=x}
C {lab_pin.sym} 4620 680 0 0 {name=l35 lab=g8}
C {lab_pin.sym} 4680 680 0 0 {name=l36 lab=s8}
T {bit 8} 4500 -60 0 0 0.25 0.25 {layer=4}
N 5040 80 5060 80 {lab=f9}
N 5060 30 5060 80 {lab=f9}
N 5060 80 5060 130 {lab=f9}
N 5100 30 5100 0 {lab=vdd}
N 5100 130 5100 160 {lab=vss}
N 5100 160 5100 740 {lab=vss}
N 5100 60 5100 80 {lab=g9}
N 5100 80 5100 100 {lab=g9}
N 5100 80 5200 80 {lab=g9}
N 5200 80 5320 80 {lab=g9}
C {lab_pin.sym} 5200 80 0 0 {name=l37 lab=g9}
N 5360 80 5360 50 {lab=vdd}
N 5360 50 5360 0 {lab=vdd}
N 5360 110 5360 120 {lab=s9}
N 5360 120 5360 130 {lab=s9}
C {lab_pin.sym} 5360 120 0 1 {name=l38 lab=s9}
N 5360 190 5360 220 {lab=x}
C {lab_pin.sym} 5180 680 0 0 {name=l39 lab=g9}
C {lab_pin.sym} 5240 680 0 0 {name=l40 lab=s9}
T {bit 9} 5060 -60 0 0 0.25 0.25 {layer=4}
N 5680 130 5680 0 {lab=vdd}
N 5680 190 5680 220 {lab=x}
N 5840 280 5840 740 {lab=vss}
N 6100 250 6060 250 {lab=g}
C {lab_pin.sym} 6060 250 0 0 {name=l41 lab=g}
C {lab_pin.sym} 6140 250 0 1 {name=l42 lab=vdd}
N 6140 280 6140 320 {lab=rail1}
N 6140 320 6140 350 {lab=rail1}
N 6140 320 6280 320 {lab=rail1}
N 6140 410 6140 440 {lab=rail2}
N 6140 440 6280 440 {lab=rail2}
C {lab_pin.sym} 5760 220 0 0 {name=l43 lab=x}
T {sense network and pass device} 5600 -60 0 0 0.25 0.25 {layer=4}
N 6720 60 6720 30 {lab=vdd}
N 6720 30 6720 0 {lab=vdd}
N 7440 60 7440 30 {lab=vdd}
N 7440 30 7440 0 {lab=vdd}
C {lab_pin.sym} 6720 140 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 7440 140 0 1 {name=l45 lab=vdd}
N 6720 90 6720 100 {lab=pa}
N 6720 100 6720 110 {lab=pa}
C {lab_pin.sym} 6720 100 0 0 {name=l46 lab=pa}
N 7440 90 7440 100 {lab=pb}
N 7440 100 7440 110 {lab=pb}
C {lab_pin.sym} 7440 100 0 1 {name=l47 lab=pb}
N 6760 60 6760 100 {lab=a}
N 6760 100 6760 140 {lab=a}
N 6760 140 6760 190 {lab=a}
N 7400 60 7400 100 {lab=a}
N 7400 100 7400 140 {lab=a}
N 6760 100 7080 100 {lab=a}
N 7080 100 7400 100 {lab=a}
C {lab_pin.sym} 7080 100 0 1 {name=l48 lab=a}
N 6720 170 6720 190 {lab=a}
N 6720 190 6720 210 {lab=a}
N 6720 190 6760 190 {lab=a}
N 7440 170 7440 190 {lab=o}
N 7440 190 7440 210 {lab=o}
C {lab_pin.sym} 6720 240 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 7440 240 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 6720 320 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 7440 320 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 6720 400 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 7440 400 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 6720 480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 7440 480 0 0 {name=l56 lab=vss}
N 6720 270 6720 280 {lab=ia1}
N 6720 280 6720 290 {lab=ia1}
C {lab_pin.sym} 6720 280 0 1 {name=l57 lab=ia1}
N 7440 270 7440 280 {lab=ib1}
N 7440 280 7440 290 {lab=ib1}
C {lab_pin.sym} 7440 280 0 0 {name=l58 lab=ib1}
N 6720 350 6720 360 {lab=ia2}
N 6720 360 6720 370 {lab=ia2}
C {lab_pin.sym} 6720 360 0 1 {name=l59 lab=ia2}
N 7440 350 7440 360 {lab=ib2}
N 7440 360 7440 370 {lab=ib2}
C {lab_pin.sym} 7440 360 0 0 {name=l60 lab=ib2}
N 6720 430 6720 440 {lab=ia3}
N 6720 440 6720 450 {lab=ia3}
C {lab_pin.sym} 6720 440 0 1 {name=l61 lab=ia3}
N 7440 430 7440 440 {lab=ib3}
N 7440 440 7440 450 {lab=ib3}
C {lab_pin.sym} 7440 440 0 0 {name=l62 lab=ib3}
N 6680 220 6680 240 {lab=x}
N 6680 240 6680 320 {lab=x}
N 6680 320 6680 400 {lab=x}
N 6680 400 6680 480 {lab=x}
N 7480 240 7480 320 {lab=ibias_p}
N 7480 320 7480 360 {lab=ibias_p}
N 7480 360 7480 400 {lab=ibias_p}
N 7480 400 7480 480 {lab=ibias_p}
N 7480 360 7540 360 {lab=ibias_p}
N 6720 510 6720 530 {lab=t}
N 6720 530 6820 530 {lab=t}
N 6820 530 7080 530 {lab=t}
N 7080 530 7440 530 {lab=t}
N 7440 530 7440 510 {lab=t}
C {lab_pin.sym} 6820 530 0 1 {name=l63 lab=t}
N 7080 530 7080 560 {lab=t}
C {lab_pin.sym} 7080 590 0 0 {name=l64 lab=vss}
N 7080 620 7080 635 {lab=n8}
N 7080 635 7080 650 {lab=n8}
C {lab_pin.sym} 7080 635 0 0 {name=l65 lab=n8}
N 7080 710 7080 740 {lab=vss}
T {error amplifier} 6600 -60 0 0 0.25 0.25 {layer=4}
N 7660 60 7660 30 {lab=vdd}
N 7660 30 7660 0 {lab=vdd}
N 7580 60 7620 60 {lab=en}
N 7960 60 7960 30 {lab=vdd}
N 7960 30 7960 0 {lab=vdd}
C {lab_pin.sym} 7960 140 0 1 {name=l66 lab=vdd}
N 7960 90 7960 100 {lab=pc}
N 7960 100 7960 110 {lab=pc}
C {lab_pin.sym} 7960 100 0 1 {name=l67 lab=pc}
N 7440 190 7560 190 {lab=o}
N 7560 190 7660 190 {lab=o}
N 7660 190 7860 190 {lab=o}
N 7860 190 7900 190 {lab=o}
N 7660 90 7660 190 {lab=o}
C {lab_pin.sym} 7560 190 0 1 {name=l68 lab=o}
N 7900 190 7900 100 {lab=o}
N 7900 100 7920 100 {lab=o}
N 7920 60 7920 100 {lab=o}
N 7920 100 7920 140 {lab=o}
N 7860 190 7860 220 {lab=o}
N 7860 280 7860 310 {lab=oz}
N 7860 310 7860 340 {lab=oz}
C {lab_pin.sym} 7860 310 0 1 {name=l69 lab=oz}
N 7860 400 7860 420 {lab=g}
N 7860 420 7960 420 {lab=g}
N 7960 170 7960 240 {lab=g}
N 7960 240 7960 420 {lab=g}
N 7960 420 7960 560 {lab=g}
C {lab_pin.sym} 7960 590 0 1 {name=l70 lab=vss}
N 7960 620 7960 635 {lab=n10}
N 7960 635 7960 650 {lab=n10}
C {lab_pin.sym} 7960 635 0 1 {name=l71 lab=n10}
N 7960 710 7960 740 {lab=vss}
N 7120 590 7520 590 {lab=ibias_n}
N 7520 590 7920 590 {lab=ibias_n}
N 7480 640 7520 640 {lab=ibias_n}
N 7520 640 7520 590 {lab=ibias_n}
N 8400 60 8400 30 {lab=vdd}
N 8400 30 8400 0 {lab=vdd}
N 8320 60 8360 60 {lab=en}
C {lab_pin.sym} 8320 60 0 0 {name=l72 lab=en}
N 8400 90 8400 240 {lab=g}
N 8400 240 7960 240 {lab=g}
N 8400 240 8480 240 {lab=g}
C {lab_pin.sym} 8480 240 0 1 {name=l73 lab=g}
T {second stage and enable} 7600 -60 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 8680 680 0 0 {name=l74 lab=x}
C {lab_pin.sym} 8760 680 0 0 {name=l75 lab=g}
C {lab_pin.sym} 8840 680 0 0 {name=l76 lab=a}
C {lab_pin.sym} 8920 680 0 0 {name=l77 lab=o}
C {lab_pin.sym} 9000 680 0 0 {name=l78 lab=t}
C {lab_pin.sym} 9080 680 0 0 {name=l79 lab=ia1}
C {lab_pin.sym} 9160 680 0 0 {name=l80 lab=ia2}
C {lab_pin.sym} 9240 680 0 0 {name=l81 lab=ia3}
C {lab_pin.sym} 9320 680 0 0 {name=l82 lab=ib1}
C {lab_pin.sym} 9400 680 0 0 {name=l83 lab=ib2}
C {lab_pin.sym} 9480 680 0 0 {name=l84 lab=ib3}
C {lab_pin.sym} 9560 680 0 0 {name=l85 lab=pa}
C {lab_pin.sym} 9640 680 0 0 {name=l86 lab=pb}
C {lab_pin.sym} 9720 680 0 0 {name=l87 lab=pc}
C {lab_pin.sym} 9800 680 0 0 {name=l88 lab=n8}
C {lab_pin.sym} 9880 680 0 0 {name=l89 lab=n10}
C {lab_pin.sym} 9960 680 0 0 {name=l90 lab=oz}
T {wire loads} 8640 620 0 0 0.25 0.25 {layer=4}
N -100 0 60 0 {lab=vdd}
N 60 0 320 0 {lab=vdd}
N 320 0 620 0 {lab=vdd}
N 620 0 880 0 {lab=vdd}
N 880 0 1180 0 {lab=vdd}
N 1180 0 1440 0 {lab=vdd}
N 1440 0 1740 0 {lab=vdd}
N 1740 0 2000 0 {lab=vdd}
N 2000 0 2300 0 {lab=vdd}
N 2300 0 2560 0 {lab=vdd}
N 2560 0 2860 0 {lab=vdd}
N 2860 0 3120 0 {lab=vdd}
N 3120 0 3420 0 {lab=vdd}
N 3420 0 3680 0 {lab=vdd}
N 3680 0 3980 0 {lab=vdd}
N 3980 0 4240 0 {lab=vdd}
N 4240 0 4540 0 {lab=vdd}
N 4540 0 4800 0 {lab=vdd}
N 4800 0 5100 0 {lab=vdd}
N 5100 0 5360 0 {lab=vdd}
N 5360 0 5680 0 {lab=vdd}
N 5680 0 6720 0 {lab=vdd}
N 6720 0 7440 0 {lab=vdd}
N 7440 0 7660 0 {lab=vdd}
N 7660 0 7960 0 {lab=vdd}
N 7960 0 8400 0 {lab=vdd}
N -100 740 60 740 {lab=vss}
N 60 740 140 740 {lab=vss}
N 140 740 200 740 {lab=vss}
N 200 740 620 740 {lab=vss}
N 620 740 700 740 {lab=vss}
N 700 740 760 740 {lab=vss}
N 760 740 1180 740 {lab=vss}
N 1180 740 1260 740 {lab=vss}
N 1260 740 1320 740 {lab=vss}
N 1320 740 1740 740 {lab=vss}
N 1740 740 1820 740 {lab=vss}
N 1820 740 1880 740 {lab=vss}
N 1880 740 2300 740 {lab=vss}
N 2300 740 2380 740 {lab=vss}
N 2380 740 2440 740 {lab=vss}
N 2440 740 2860 740 {lab=vss}
N 2860 740 2940 740 {lab=vss}
N 2940 740 3000 740 {lab=vss}
N 3000 740 3420 740 {lab=vss}
N 3420 740 3500 740 {lab=vss}
N 3500 740 3560 740 {lab=vss}
N 3560 740 3980 740 {lab=vss}
N 3980 740 4060 740 {lab=vss}
N 4060 740 4120 740 {lab=vss}
N 4120 740 4540 740 {lab=vss}
N 4540 740 4620 740 {lab=vss}
N 4620 740 4680 740 {lab=vss}
N 4680 740 5100 740 {lab=vss}
N 5100 740 5180 740 {lab=vss}
N 5180 740 5240 740 {lab=vss}
N 5240 740 5840 740 {lab=vss}
N 5840 740 7080 740 {lab=vss}
N 7080 740 7960 740 {lab=vss}
N 7960 740 8680 740 {lab=vss}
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
N 9560 740 9640 740 {lab=vss}
N 9640 740 9720 740 {lab=vss}
N 9720 740 9800 740 {lab=vss}
N 9800 740 9880 740 {lab=vss}
N 9880 740 9960 740 {lab=vss}
N 320 220 880 220 {lab=x}
N 880 220 1440 220 {lab=x}
N 1440 220 2000 220 {lab=x}
N 2000 220 2560 220 {lab=x}
N 2560 220 3120 220 {lab=x}
N 3120 220 3680 220 {lab=x}
N 3680 220 4240 220 {lab=x}
N 4240 220 4800 220 {lab=x}
N 4800 220 5360 220 {lab=x}
N 5360 220 5680 220 {lab=x}
N 5680 220 5760 220 {lab=x}
N 5760 220 5840 220 {lab=x}
N 5840 220 6140 220 {lab=x}
N 6140 220 6680 220 {lab=x}
