v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_dac} -60 -260 0 0 0.3 0.3 {}
C {ipin.sym} 60 -40 0 0 {name=p11 lab=vreg}
C {iopin.sym} 60 -160 0 1 {name=p14 lab=vdd}
C {iopin.sym} 60 -120 0 1 {name=p15 lab=vss}
C {opin.sym} 8300 300 0 0 {name=p12 lab=rail1}
C {opin.sym} 8300 360 0 0 {name=p13 lab=rail2}
T {fixed share} 180 -140 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 200 60 2 1 {name=N1 l=21n nfin=82 why="half of rail1's fixed share, 103 Ohm at tt 25 C: rising 35% to 125 C, it holds the fine span within 2%"}
C {asap7/pfet_lvt.sym} 900 60 2 0 {name=N2 l=21n nfin=102 why="as N1, in the ratio of R1 to R2"}
C {lab_pin.sym} 180 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l2 lab=vreg}
C {lab_pin.sym} 920 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l4 lab=vreg}
C {asap7/res.sym} 220 160 0 0 {name=R1 value=104 why="with N1 about 210 Ohm at tt 25 C from vreg 0.60 V: band plan top 6.12 GHz at ss -40 C, bottom 2.52 GHz at ff 125 C"}
C {asap7/res.sym} 880 160 0 0 {name=R2 value=83 why="20% below R1, since rail2 also feeds neg_res"}
C {lab_pin.sym} 220 110 0 1 {name=l5 lab=t1}
C {lab_pin.sym} 880 110 0 0 {name=l6 lab=t2}
T {bit 0} 1220 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 100 0 0 {name=N3 l=21n nfin=1 why="inverts the code bit; on vdd, so a high gate holds the switch off above vreg"}
C {asap7/pfet_lvt.sym} 1300 20 2 1 {name=N4 l=21n nfin=1 why="as N3"}
C {ipin.sym} 1220 60 0 0 {name=p1 lab=fine0}
C {lab_pin.sym} 1460 60 0 1 {name=l7 lab=g0}
C {lab_pin.sym} 1320 -10 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1320 20 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1320 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l11 lab=vss}
C {asap7/pfet_lvt.sym} 1560 60 2 1 {name=N5 l=21n nfin=1 why="one fin, 8.4 kOhm with 0.6 V of gate drive: 3.9% of the bit's resistance"}
C {lab_pin.sym} 1580 60 0 1 {name=l12 lab=vreg}
C {lab_pin.sym} 1580 110 0 1 {name=l13 lab=s0}
C {asap7/res.sym} 1360 190 0 0 {name=R3 value=437.84k why="LSB, 1023 x the 428 Ohm full scale: at most 0.018% of f a code near fine 0"}
C {asap7/res.sym} 1800 190 0 0 {name=R4 value=437.84k why="as R3, for rail2"}
T {bit 1} 1920 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 2000 100 0 0 {name=N6 l=21n nfin=1 why="as N3"}
C {asap7/pfet_lvt.sym} 2000 20 2 1 {name=N7 l=21n nfin=1 why="as N6"}
C {ipin.sym} 1920 60 0 0 {name=p2 lab=fine1}
C {lab_pin.sym} 2160 60 0 1 {name=l14 lab=g1}
C {lab_pin.sym} 2020 -10 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2020 20 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 2020 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l18 lab=vss}
C {asap7/pfet_lvt.sym} 2260 60 2 1 {name=N8 l=21n nfin=2 why="two fins, 3.9% of the bit's resistance"}
C {lab_pin.sym} 2280 60 0 1 {name=l19 lab=vreg}
C {lab_pin.sym} 2280 110 0 1 {name=l20 lab=s1}
C {asap7/res.sym} 2060 190 0 0 {name=R5 value=218.92k why="2 LSB"}
C {asap7/res.sym} 2500 190 0 0 {name=R6 value=218.92k why="as R5, for rail2"}
T {bit 2} 2620 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 2700 100 0 0 {name=N9 l=21n nfin=1 why="as N3"}
C {asap7/pfet_lvt.sym} 2700 20 2 1 {name=N10 l=21n nfin=1 why="as N9"}
C {ipin.sym} 2620 60 0 0 {name=p3 lab=fine2}
C {lab_pin.sym} 2860 60 0 1 {name=l21 lab=g2}
C {lab_pin.sym} 2720 -10 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2720 20 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2720 130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2720 100 0 1 {name=l25 lab=vss}
C {asap7/pfet_lvt.sym} 2960 60 2 1 {name=N11 l=21n nfin=3 why="about 2.8 kOhm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 2980 60 0 1 {name=l26 lab=vreg}
C {lab_pin.sym} 2980 110 0 1 {name=l27 lab=s2}
C {asap7/res.sym} 2760 190 0 0 {name=R7 value=109.46k why="4 LSB"}
C {asap7/res.sym} 3200 190 0 0 {name=R8 value=109.46k why="as R7, for rail2"}
T {bit 3} 3320 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 3400 100 0 0 {name=N12 l=21n nfin=1 why="as N3"}
C {asap7/pfet_lvt.sym} 3400 20 2 1 {name=N13 l=21n nfin=1 why="as N12"}
C {ipin.sym} 3320 60 0 0 {name=p4 lab=fine3}
C {lab_pin.sym} 3560 60 0 1 {name=l28 lab=g3}
C {lab_pin.sym} 3420 -10 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 3420 20 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 3420 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3420 100 0 1 {name=l32 lab=vss}
C {asap7/pfet_lvt.sym} 3660 60 2 1 {name=N14 l=21n nfin=6 why="about 1.4 kOhm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 3680 60 0 1 {name=l33 lab=vreg}
C {lab_pin.sym} 3680 110 0 1 {name=l34 lab=s3}
C {asap7/res.sym} 3460 190 0 0 {name=R9 value=54.73k why="8 LSB"}
C {asap7/res.sym} 3900 190 0 0 {name=R10 value=54.73k why="as R9, for rail2"}
T {bit 4} 4020 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 4100 100 0 0 {name=N15 l=21n nfin=1 why="as N3"}
C {asap7/pfet_lvt.sym} 4100 20 2 1 {name=N16 l=21n nfin=1 why="as N15"}
C {ipin.sym} 4020 60 0 0 {name=p5 lab=fine4}
C {lab_pin.sym} 4260 60 0 1 {name=l35 lab=g4}
C {lab_pin.sym} 4120 -10 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 4120 20 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 4120 130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 4120 100 0 1 {name=l39 lab=vss}
C {asap7/pfet_lvt.sym} 4360 60 2 1 {name=N17 l=21n nfin=12 why="about 704 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 4380 60 0 1 {name=l40 lab=vreg}
C {lab_pin.sym} 4380 110 0 1 {name=l41 lab=s4}
C {asap7/res.sym} 4160 190 0 0 {name=R11 value=27.365k why="16 LSB"}
C {asap7/res.sym} 4600 190 0 0 {name=R12 value=27.365k why="as R11, for rail2"}
T {bit 5} 4720 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 4800 100 0 0 {name=N18 l=21n nfin=1 why="as N3"}
C {asap7/pfet_lvt.sym} 4800 20 2 1 {name=N19 l=21n nfin=1 why="as N18"}
C {ipin.sym} 4720 60 0 0 {name=p6 lab=fine5}
C {lab_pin.sym} 4960 60 0 1 {name=l42 lab=g5}
C {lab_pin.sym} 4820 -10 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 4820 20 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 4820 130 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 4820 100 0 1 {name=l46 lab=vss}
C {asap7/pfet_lvt.sym} 5060 60 2 1 {name=N20 l=21n nfin=25 why="about 338 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 5080 60 0 1 {name=l47 lab=vreg}
C {lab_pin.sym} 5080 110 0 1 {name=l48 lab=s5}
C {asap7/res.sym} 4860 190 0 0 {name=R13 value=13.683k why="32 LSB"}
C {asap7/res.sym} 5300 190 0 0 {name=R14 value=13.683k why="as R13, for rail2"}
T {bit 6} 5420 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 5500 100 0 0 {name=N21 l=21n nfin=2 why="drives the 49-fin switch gate within 45 ps at ss 125 C"}
C {asap7/pfet_lvt.sym} 5500 20 2 1 {name=N22 l=21n nfin=2 why="as N21"}
C {ipin.sym} 5420 60 0 0 {name=p7 lab=fine6}
C {lab_pin.sym} 5660 60 0 1 {name=l49 lab=g6}
C {lab_pin.sym} 5520 -10 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 5520 20 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 5520 130 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 5520 100 0 1 {name=l53 lab=vss}
C {asap7/pfet_lvt.sym} 5760 60 2 1 {name=N23 l=21n nfin=49 why="about 172 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 5780 60 0 1 {name=l54 lab=vreg}
C {lab_pin.sym} 5780 110 0 1 {name=l55 lab=s6}
C {asap7/res.sym} 5560 190 0 0 {name=R15 value=6.8413k why="64 LSB"}
C {asap7/res.sym} 6000 190 0 0 {name=R16 value=6.8413k why="as R15, for rail2"}
T {bit 7} 6120 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 6200 100 0 0 {name=N24 l=21n nfin=4 why="drives the 99-fin switch gate within 45 ps at ss 125 C"}
C {asap7/pfet_lvt.sym} 6200 20 2 1 {name=N25 l=21n nfin=4 why="as N24"}
C {ipin.sym} 6120 60 0 0 {name=p8 lab=fine7}
C {lab_pin.sym} 6360 60 0 1 {name=l56 lab=g7}
C {lab_pin.sym} 6220 -10 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 6220 20 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 6220 130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 6220 100 0 1 {name=l60 lab=vss}
C {asap7/pfet_lvt.sym} 6460 60 2 1 {name=N26 l=21n nfin=99 why="about 85 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 6480 60 0 1 {name=l61 lab=vreg}
C {lab_pin.sym} 6480 110 0 1 {name=l62 lab=s7}
C {asap7/res.sym} 6260 190 0 0 {name=R17 value=3.4207k why="128 LSB"}
C {asap7/res.sym} 6700 190 0 0 {name=R18 value=3.4207k why="as R17, for rail2"}
T {bit 8} 6820 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 6900 100 0 0 {name=N27 l=21n nfin=9 why="drives the 198-fin switch gate within 45 ps at ss 125 C"}
C {asap7/pfet_lvt.sym} 6900 20 2 1 {name=N28 l=21n nfin=9 why="as N27"}
C {ipin.sym} 6820 60 0 0 {name=p9 lab=fine8}
C {lab_pin.sym} 7060 60 0 1 {name=l63 lab=g8}
C {lab_pin.sym} 6920 -10 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 6920 20 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 6920 130 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 6920 100 0 1 {name=l67 lab=vss}
C {asap7/pfet_lvt.sym} 7160 60 2 1 {name=N29 l=21n nfin=198 why="about 43 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 7180 60 0 1 {name=l68 lab=vreg}
C {lab_pin.sym} 7180 110 0 1 {name=l69 lab=s8}
C {asap7/res.sym} 6960 190 0 0 {name=R19 value=1.7103k why="256 LSB"}
C {asap7/res.sym} 7400 190 0 0 {name=R20 value=1.7103k why="as R19, for rail2"}
T {bit 9} 7520 -140 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 7600 100 0 0 {name=N30 l=21n nfin=17 why="drives the 395-fin switch gate within 45 ps at ss 125 C"}
C {asap7/pfet_lvt.sym} 7600 20 2 1 {name=N31 l=21n nfin=17 why="as N30"}
C {ipin.sym} 7520 60 0 0 {name=p10 lab=fine9}
C {lab_pin.sym} 7760 60 0 1 {name=l70 lab=g9}
C {lab_pin.sym} 7620 -10 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 7620 20 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 7620 130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 7620 100 0 1 {name=l74 lab=vss}
C {asap7/pfet_lvt.sym} 7860 60 2 1 {name=N32 l=21n nfin=395 why="about 21 Ohm at tt 25 C, 5% of the bit: a 10 mV offset moves the bit by about 0.1%"}
C {lab_pin.sym} 7880 60 0 1 {name=l75 lab=vreg}
C {lab_pin.sym} 7880 110 0 1 {name=l76 lab=s9}
C {asap7/res.sym} 7660 190 0 0 {name=R21 value=855.16 why="512 LSB"}
C {asap7/res.sym} 8100 190 0 0 {name=R22 value=855.16 why="as R21, for rail2"}
T {wire loads} 180 460 0 0 0.25 0.25 {layer=4}
C {asap7/wire_load.sym} 200 560 0 0 {name=Cw_t1}
C {lab_pin.sym} 200 530 0 0 {name=l77 lab=t1}
C {lab_pin.sym} 200 590 0 0 {name=l78 lab=vss}
C {asap7/wire_load.sym} 320 560 0 0 {name=Cw_t2}
C {lab_pin.sym} 320 530 0 0 {name=l79 lab=t2}
C {lab_pin.sym} 320 590 0 0 {name=l80 lab=vss}
C {asap7/wire_load.sym} 440 560 0 0 {name=Cw_g0}
C {lab_pin.sym} 440 530 0 0 {name=l81 lab=g0}
C {lab_pin.sym} 440 590 0 0 {name=l82 lab=vss}
C {asap7/wire_load.sym} 560 560 0 0 {name=Cw_g1}
C {lab_pin.sym} 560 530 0 0 {name=l83 lab=g1}
C {lab_pin.sym} 560 590 0 0 {name=l84 lab=vss}
C {asap7/wire_load.sym} 680 560 0 0 {name=Cw_g2}
C {lab_pin.sym} 680 530 0 0 {name=l85 lab=g2}
C {lab_pin.sym} 680 590 0 0 {name=l86 lab=vss}
C {asap7/wire_load.sym} 800 560 0 0 {name=Cw_g3}
C {lab_pin.sym} 800 530 0 0 {name=l87 lab=g3}
C {lab_pin.sym} 800 590 0 0 {name=l88 lab=vss}
C {asap7/wire_load.sym} 920 560 0 0 {name=Cw_g4}
C {lab_pin.sym} 920 530 0 0 {name=l89 lab=g4}
C {lab_pin.sym} 920 590 0 0 {name=l90 lab=vss}
C {asap7/wire_load.sym} 1040 560 0 0 {name=Cw_g5}
C {lab_pin.sym} 1040 530 0 0 {name=l91 lab=g5}
C {lab_pin.sym} 1040 590 0 0 {name=l92 lab=vss}
C {asap7/wire_load.sym} 1160 560 0 0 {name=Cw_g6}
C {lab_pin.sym} 1160 530 0 0 {name=l93 lab=g6}
C {lab_pin.sym} 1160 590 0 0 {name=l94 lab=vss}
C {asap7/wire_load.sym} 1280 560 0 0 {name=Cw_g7}
C {lab_pin.sym} 1280 530 0 0 {name=l95 lab=g7}
C {lab_pin.sym} 1280 590 0 0 {name=l96 lab=vss}
C {asap7/wire_load.sym} 1400 560 0 0 {name=Cw_g8}
C {lab_pin.sym} 1400 530 0 0 {name=l97 lab=g8}
C {lab_pin.sym} 1400 590 0 0 {name=l98 lab=vss}
C {asap7/wire_load.sym} 1520 560 0 0 {name=Cw_g9}
C {lab_pin.sym} 1520 530 0 0 {name=l99 lab=g9}
C {lab_pin.sym} 1520 590 0 0 {name=l100 lab=vss}
C {asap7/wire_load.sym} 1640 560 0 0 {name=Cw_s0}
C {lab_pin.sym} 1640 530 0 0 {name=l101 lab=s0}
C {lab_pin.sym} 1640 590 0 0 {name=l102 lab=vss}
C {asap7/wire_load.sym} 1760 560 0 0 {name=Cw_s1}
C {lab_pin.sym} 1760 530 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 1760 590 0 0 {name=l104 lab=vss}
C {asap7/wire_load.sym} 1880 560 0 0 {name=Cw_s2}
C {lab_pin.sym} 1880 530 0 0 {name=l105 lab=s2}
C {lab_pin.sym} 1880 590 0 0 {name=l106 lab=vss}
C {asap7/wire_load.sym} 2000 560 0 0 {name=Cw_s3}
C {lab_pin.sym} 2000 530 0 0 {name=l107 lab=s3}
C {lab_pin.sym} 2000 590 0 0 {name=l108 lab=vss}
C {asap7/wire_load.sym} 2120 560 0 0 {name=Cw_s4}
C {lab_pin.sym} 2120 530 0 0 {name=l109 lab=s4}
C {lab_pin.sym} 2120 590 0 0 {name=l110 lab=vss}
C {asap7/wire_load.sym} 2240 560 0 0 {name=Cw_s5}
C {lab_pin.sym} 2240 530 0 0 {name=l111 lab=s5}
C {lab_pin.sym} 2240 590 0 0 {name=l112 lab=vss}
C {asap7/wire_load.sym} 2360 560 0 0 {name=Cw_s6}
C {lab_pin.sym} 2360 530 0 0 {name=l113 lab=s6}
C {lab_pin.sym} 2360 590 0 0 {name=l114 lab=vss}
C {asap7/wire_load.sym} 2480 560 0 0 {name=Cw_s7}
C {lab_pin.sym} 2480 530 0 0 {name=l115 lab=s7}
C {lab_pin.sym} 2480 590 0 0 {name=l116 lab=vss}
C {asap7/wire_load.sym} 2600 560 0 0 {name=Cw_s8}
C {lab_pin.sym} 2600 530 0 0 {name=l117 lab=s8}
C {lab_pin.sym} 2600 590 0 0 {name=l118 lab=vss}
C {asap7/wire_load.sym} 2720 560 0 0 {name=Cw_s9}
C {lab_pin.sym} 2720 530 0 0 {name=l119 lab=s9}
C {lab_pin.sym} 2720 590 0 0 {name=l120 lab=vss}
N 220 30 220 -40 {lab=vreg}
N 220 90 220 110 {lab=t1}
N 220 110 220 130 {lab=t1}
N 880 30 880 -40 {lab=vreg}
N 880 90 880 110 {lab=t2}
N 880 110 880 130 {lab=t2}
N 220 190 220 300 {lab=rail1}
N 880 190 880 360 {lab=rail2}
N 60 -40 220 -40 {lab=vreg}
N 220 -40 880 -40 {lab=vreg}
N 1220 60 1280 60 {lab=fine0}
N 1280 20 1280 60 {lab=fine0}
N 1280 60 1280 100 {lab=fine0}
N 1320 50 1320 60 {lab=g0}
N 1320 60 1320 70 {lab=g0}
N 1320 60 1460 60 {lab=g0}
N 1460 60 1540 60 {lab=g0}
N 1580 30 1580 -40 {lab=vreg}
N 880 -40 1580 -40 {lab=vreg}
N 1580 90 1580 110 {lab=s0}
N 1580 110 1580 130 {lab=s0}
N 1360 130 1580 130 {lab=s0}
N 1580 130 1800 130 {lab=s0}
N 1360 130 1360 160 {lab=s0}
N 1800 130 1800 160 {lab=s0}
N 1360 220 1360 300 {lab=rail1}
N 1800 220 1800 360 {lab=rail2}
N 220 300 1360 300 {lab=rail1}
N 880 360 1800 360 {lab=rail2}
N 1920 60 1980 60 {lab=fine1}
N 1980 20 1980 60 {lab=fine1}
N 1980 60 1980 100 {lab=fine1}
N 2020 50 2020 60 {lab=g1}
N 2020 60 2020 70 {lab=g1}
N 2020 60 2160 60 {lab=g1}
N 2160 60 2240 60 {lab=g1}
N 2280 30 2280 -40 {lab=vreg}
N 1580 -40 2280 -40 {lab=vreg}
N 2280 90 2280 110 {lab=s1}
N 2280 110 2280 130 {lab=s1}
N 2060 130 2280 130 {lab=s1}
N 2280 130 2500 130 {lab=s1}
N 2060 130 2060 160 {lab=s1}
N 2500 130 2500 160 {lab=s1}
N 2060 220 2060 300 {lab=rail1}
N 2500 220 2500 360 {lab=rail2}
N 1360 300 2060 300 {lab=rail1}
N 1800 360 2500 360 {lab=rail2}
N 2620 60 2680 60 {lab=fine2}
N 2680 20 2680 60 {lab=fine2}
N 2680 60 2680 100 {lab=fine2}
N 2720 50 2720 60 {lab=g2}
N 2720 60 2720 70 {lab=g2}
N 2720 60 2860 60 {lab=g2}
N 2860 60 2940 60 {lab=g2}
N 2980 30 2980 -40 {lab=vreg}
N 2280 -40 2980 -40 {lab=vreg}
N 2980 90 2980 110 {lab=s2}
N 2980 110 2980 130 {lab=s2}
N 2760 130 2980 130 {lab=s2}
N 2980 130 3200 130 {lab=s2}
N 2760 130 2760 160 {lab=s2}
N 3200 130 3200 160 {lab=s2}
N 2760 220 2760 300 {lab=rail1}
N 3200 220 3200 360 {lab=rail2}
N 2060 300 2760 300 {lab=rail1}
N 2500 360 3200 360 {lab=rail2}
N 3320 60 3380 60 {lab=fine3}
N 3380 20 3380 60 {lab=fine3}
N 3380 60 3380 100 {lab=fine3}
N 3420 50 3420 60 {lab=g3}
N 3420 60 3420 70 {lab=g3}
N 3420 60 3560 60 {lab=g3}
N 3560 60 3640 60 {lab=g3}
N 3680 30 3680 -40 {lab=vreg}
N 2980 -40 3680 -40 {lab=vreg}
N 3680 90 3680 110 {lab=s3}
N 3680 110 3680 130 {lab=s3}
N 3460 130 3680 130 {lab=s3}
N 3680 130 3900 130 {lab=s3}
N 3460 130 3460 160 {lab=s3}
N 3900 130 3900 160 {lab=s3}
N 3460 220 3460 300 {lab=rail1}
N 3900 220 3900 360 {lab=rail2}
N 2760 300 3460 300 {lab=rail1}
N 3200 360 3900 360 {lab=rail2}
N 4020 60 4080 60 {lab=fine4}
N 4080 20 4080 60 {lab=fine4}
N 4080 60 4080 100 {lab=fine4}
N 4120 50 4120 60 {lab=g4}
N 4120 60 4120 70 {lab=g4}
N 4120 60 4260 60 {lab=g4}
N 4260 60 4340 60 {lab=g4}
N 4380 30 4380 -40 {lab=vreg}
N 3680 -40 4380 -40 {lab=vreg}
N 4380 90 4380 110 {lab=s4}
N 4380 110 4380 130 {lab=s4}
N 4160 130 4380 130 {lab=s4}
N 4380 130 4600 130 {lab=s4}
N 4160 130 4160 160 {lab=s4}
N 4600 130 4600 160 {lab=s4}
N 4160 220 4160 300 {lab=rail1}
N 4600 220 4600 360 {lab=rail2}
N 3460 300 4160 300 {lab=rail1}
N 3900 360 4600 360 {lab=rail2}
N 4720 60 4780 60 {lab=fine5}
N 4780 20 4780 60 {lab=fine5}
N 4780 60 4780 100 {lab=fine5}
N 4820 50 4820 60 {lab=g5}
N 4820 60 4820 70 {lab=g5}
N 4820 60 4960 60 {lab=g5}
N 4960 60 5040 60 {lab=g5}
N 5080 30 5080 -40 {lab=vreg}
N 4380 -40 5080 -40 {lab=vreg}
N 5080 90 5080 110 {lab=s5}
N 5080 110 5080 130 {lab=s5}
N 4860 130 5080 130 {lab=s5}
N 5080 130 5300 130 {lab=s5}
N 4860 130 4860 160 {lab=s5}
N 5300 130 5300 160 {lab=s5}
N 4860 220 4860 300 {lab=rail1}
N 5300 220 5300 360 {lab=rail2}
N 4160 300 4860 300 {lab=rail1}
N 4600 360 5300 360 {lab=rail2}
N 5420 60 5480 60 {lab=fine6}
N 5480 20 5480 60 {lab=fine6}
N 5480 60 5480 100 {lab=fine6}
N 5520 50 5520 60 {lab=g6}
N 5520 60 5520 70 {lab=g6}
N 5520 60 5660 60 {lab=g6}
N 5660 60 5740 60 {lab=g6}
N 5780 30 5780 -40 {lab=vreg}
N 5080 -40 5780 -40 {lab=vreg}
N 5780 90 5780 110 {lab=s6}
N 5780 110 5780 130 {lab=s6}
N 5560 130 5780 130 {lab=s6}
N 5780 130 6000 130 {lab=s6}
N 5560 130 5560 160 {lab=s6}
N 6000 130 6000 160 {lab=s6}
N 5560 220 5560 300 {lab=rail1}
N 6000 220 6000 360 {lab=rail2}
N 4860 300 5560 300 {lab=rail1}
N 5300 360 6000 360 {lab=rail2}
N 6120 60 6180 60 {lab=fine7}
N 6180 20 6180 60 {lab=fine7}
N 6180 60 6180 100 {lab=fine7}
N 6220 50 6220 60 {lab=g7}
N 6220 60 6220 70 {lab=g7}
N 6220 60 6360 60 {lab=g7}
N 6360 60 6440 60 {lab=g7}
N 6480 30 6480 -40 {lab=vreg}
N 5780 -40 6480 -40 {lab=vreg}
N 6480 90 6480 110 {lab=s7}
N 6480 110 6480 130 {lab=s7}
N 6260 130 6480 130 {lab=s7}
N 6480 130 6700 130 {lab=s7}
N 6260 130 6260 160 {lab=s7}
N 6700 130 6700 160 {lab=s7}
N 6260 220 6260 300 {lab=rail1}
N 6700 220 6700 360 {lab=rail2}
N 5560 300 6260 300 {lab=rail1}
N 6000 360 6700 360 {lab=rail2}
N 6820 60 6880 60 {lab=fine8}
N 6880 20 6880 60 {lab=fine8}
N 6880 60 6880 100 {lab=fine8}
N 6920 50 6920 60 {lab=g8}
N 6920 60 6920 70 {lab=g8}
N 6920 60 7060 60 {lab=g8}
N 7060 60 7140 60 {lab=g8}
N 7180 30 7180 -40 {lab=vreg}
N 6480 -40 7180 -40 {lab=vreg}
N 7180 90 7180 110 {lab=s8}
N 7180 110 7180 130 {lab=s8}
N 6960 130 7180 130 {lab=s8}
N 7180 130 7400 130 {lab=s8}
N 6960 130 6960 160 {lab=s8}
N 7400 130 7400 160 {lab=s8}
N 6960 220 6960 300 {lab=rail1}
N 7400 220 7400 360 {lab=rail2}
N 6260 300 6960 300 {lab=rail1}
N 6700 360 7400 360 {lab=rail2}
N 7520 60 7580 60 {lab=fine9}
N 7580 20 7580 60 {lab=fine9}
N 7580 60 7580 100 {lab=fine9}
N 7620 50 7620 60 {lab=g9}
N 7620 60 7620 70 {lab=g9}
N 7620 60 7760 60 {lab=g9}
N 7760 60 7840 60 {lab=g9}
N 7880 30 7880 -40 {lab=vreg}
N 7180 -40 7880 -40 {lab=vreg}
N 7880 90 7880 110 {lab=s9}
N 7880 110 7880 130 {lab=s9}
N 7660 130 7880 130 {lab=s9}
N 7880 130 8100 130 {lab=s9}
N 7660 130 7660 160 {lab=s9}
N 8100 130 8100 160 {lab=s9}
N 7660 220 7660 300 {lab=rail1}
N 8100 220 8100 360 {lab=rail2}
N 6960 300 7660 300 {lab=rail1}
N 7400 360 8100 360 {lab=rail2}
N 7660 300 8300 300 {lab=rail1}
N 8100 360 8300 360 {lab=rail2}
