v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail_reg (edit here)} -60 -200 0 0 0.3 0.3 {}
T {error amplifier: vref on the output side, fb on the diode side} 100 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 320 60 2 0 {name=Npa0 l=21n nfin=16 why="load mirror, a stack of three for output resistance, which sets most of the loop gain (29 or more at 125 C)"}
C {asap7/pfet_lvt.sym} 320 140 2 0 {name=Npa1 l=21n nfin=16 why="as Npa0"}
N 300 90 300 110 {}
C {asap7/pfet_lvt.sym} 320 220 2 0 {name=Npa2 l=21n nfin=16 why="as Npa0"}
N 300 170 300 190 {}
C {asap7/nfet_lvt.sym} 280 300 0 0 {name=Nia0 l=21n nfin=128 why="input on fb, a stack of two at about 0.1 uA a fin: the tail keeps 0.12 V at ss -40 C"}
N 300 250 300 270 {}
C {asap7/nfet_lvt.sym} 280 380 0 0 {name=Nia1 l=21n nfin=128 why="as Nia0"}
N 300 330 300 350 {}
C {asap7/pfet_lvt.sym} 680 60 2 1 {name=Npb0 l=21n nfin=16 why="as Npa0"}
C {asap7/pfet_lvt.sym} 680 140 2 1 {name=Npb1 l=21n nfin=16 why="as Npa0"}
N 700 90 700 110 {}
C {asap7/pfet_lvt.sym} 680 220 2 1 {name=Npb2 l=21n nfin=16 why="as Npa0"}
N 700 170 700 190 {}
C {asap7/nfet_lvt.sym} 720 300 0 1 {name=Nib0 l=21n nfin=128 why="input on the filtered reference, as Nia0"}
N 700 250 700 270 {}
C {asap7/nfet_lvt.sym} 720 380 0 1 {name=Nib1 l=21n nfin=128 why="as Nib0"}
N 700 330 700 350 {}
N 300 0 300 30 {}
N 700 0 700 30 {}
C {lab_pin.sym} 300 100 0 1 {name=l1 lab=pa1}
C {lab_pin.sym} 300 180 0 1 {name=l2 lab=pa2}
C {lab_pin.sym} 700 100 0 1 {name=l3 lab=pb1}
C {lab_pin.sym} 700 180 0 1 {name=l4 lab=pb2}
C {lab_pin.sym} 300 340 0 1 {name=l5 lab=ia1}
C {lab_pin.sym} 700 340 0 1 {name=l6 lab=ib1}
C {lab_pin.sym} 300 60 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 140 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 300 220 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 700 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 220 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 300 300 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 300 380 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 700 380 0 0 {name=l16 lab=vss}
N 340 60 500 60 {lab=da}
N 500 60 660 60 {lab=da}
N 340 140 500 140 {lab=da}
N 500 140 660 140 {lab=da}
N 340 220 500 220 {lab=da}
N 500 220 660 220 {lab=da}
N 500 60 500 140 {lab=da}
N 500 140 500 220 {lab=da}
N 500 220 500 260 {lab=da}
N 500 260 300 260 {lab=da}
C {lab_pin.sym} 300 260 0 0 {name=l17 lab=da}
C {lab_pin.sym} 700 260 0 1 {name=l18 lab=v1}
N 260 300 220 300 {lab=fb}
N 740 300 780 300 {lab=vrf}
N 260 380 220 380 {lab=fb}
N 740 380 780 380 {lab=vrf}
N 220 300 220 380 {lab=fb}
N 780 300 780 380 {lab=vrf}
C {lab_pin.sym} 220 380 0 0 {name=l19 lab=fb}
C {lab_pin.sym} 780 380 0 1 {name=l20 lab=vrf}
N 300 410 300 440 {lab=tail}
N 300 440 500 440 {lab=tail}
N 700 410 700 440 {lab=tail}
N 700 440 500 440 {lab=tail}
C {asap7/nfet_lvt.sym} 480 480 0 0 {name=Ntl l=21n nfin=3 why="tail, 0.75 times the bias line, about 12 uA at tt; 4 uA a fin, out of weak inversion, 0.12 V or more across it"}
N 500 440 500 450 {lab=tail}
N 500 510 500 700 {}
C {lab_pin.sym} 500 480 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 460 480 0 0 {name=l22 lab=ibias_n}
C {lab_pin.sym} 500 440 0 1 {name=l23 lab=tail}
T {reference filter} 900 -60 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 1000 220 0 0 {name=Rf value=20k why="with Cf, keeps the first stage's kick off the reference and adds phase margin; 0.8 ns"}
C {asap7/cap.sym} 1000 300 0 0 {name=Cf value=40f why="as Rf"}
N 1000 250 1000 270 {}
C {lab_pin.sym} 1000 190 0 0 {name=l24 lab=vref}
N 1000 330 1000 700 {}
C {lab_pin.sym} 1000 260 0 1 {name=l25 lab=vrf}
T {second stage and pass device} 1200 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 1320 60 2 0 {name=Np2 l=21n nfin=8 why="second stage; its current, 1/256 of the pass device's, runs near the loads' density so v1 sits near da"}
C {asap7/nfet_lvt.sym} 1320 220 0 1 {name=Nnd l=21n nfin=8 why="mirror diode; 16 times smaller than Nnm"}
N 1300 0 1300 30 {}
N 1300 90 1300 190 {lab=nd}
N 1300 250 1300 700 {}
C {lab_pin.sym} 1300 60 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1300 220 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1340 60 0 1 {name=l28 lab=v1}
C {asap7/pfet_lvt.sym} 1520 60 2 0 {name=Npd l=21n nfin=128 why="pass-device mirror diode, 1/16 of Npass, so the gate pole stays above 1.5 GHz"}
C {asap7/nfet_lvt.sym} 1480 220 0 0 {name=Nnm l=21n nfin=128 why="16 times Nnd: pulls the pass gate down to 0.2 V at start-up, about 30 mA of pass current"}
N 1500 0 1500 30 {}
N 1500 90 1500 190 {lab=pg}
N 1500 250 1500 700 {}
C {lab_pin.sym} 1500 60 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1500 220 0 1 {name=l30 lab=vss}
N 1340 220 1400 220 {lab=nd}
N 1400 220 1460 220 {lab=nd}
N 1300 150 1400 150 {lab=nd}
N 1400 150 1400 220 {lab=nd}
C {lab_pin.sym} 1300 150 0 1 {name=l31 lab=nd}
C {asap7/pfet_lvt.sym} 1680 60 2 1 {name=Npass l=21n nfin=2048 why="pass device: 1.5 mA with 40 mV across it at ss -40 C and vdd 0.660 V, gate about 0.34 V"}
N 1700 0 1700 30 {}
C {lab_pin.sym} 1700 60 0 1 {name=l32 lab=vdd}
N 1540 60 1600 60 {lab=pg}
N 1600 60 1660 60 {lab=pg}
N 1500 90 1500 140 {lab=pg}
N 1500 140 1600 140 {lab=pg}
N 1600 140 1600 60 {lab=pg}
C {lab_pin.sym} 1600 140 0 1 {name=l33 lab=pg}
N 1700 90 1700 160 {lab=vreg}
T {output capacitance and divider} 1800 -60 0 0 0.25 0.25 {layer=4}
N 1700 160 2300 160 {lab=vreg}
C {opin.sym} 2400 160 0 0 {name=p1 lab=vreg}
N 2300 160 2400 160 {lab=vreg}
C {asap7/cap.sym} 1900 260 0 0 {name=Cout value=200p why="holds vreg below 20 Ohm above the loop's bandwidth and through each injection pulse; the dominant pole"}
N 1900 160 1900 230 {lab=vreg}
N 1900 290 1900 700 {}
C {asap7/res.sym} 2100 260 0 0 {name=Rtop value=4k why="divider, 64 uA at tt"}
C {asap7/res.sym} 2100 340 0 0 {name=Rbot value=5.45k why="fb = 0.577 vreg, so vreg is 0.60 V at tt 25 C and 0.575 V at ss 125 C"}
N 2100 290 2100 310 {}
N 2100 160 2100 230 {lab=vreg}
N 2100 370 2100 700 {}
C {lab_pin.sym} 2100 300 0 1 {name=l34 lab=fb}
C {asap7/cap.sym} 2300 260 0 0 {name=Cz value=150f why="zero with Rtop near 250 MHz: phase lead at the loop's unity gain"}
N 2300 160 2300 230 {lab=vreg}
N 2300 290 2300 300 {lab=fb}
N 2300 300 2100 300 {lab=fb}
T {disable} 2500 -60 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 2580 60 2 1 {name=Ndis1 l=21n nfin=4 why="holds the pass gate at vdd while disabled"}
N 2600 0 2600 30 {}
C {lab_pin.sym} 2600 90 0 1 {name=l35 lab=pg}
C {lab_pin.sym} 2560 60 0 0 {name=l36 lab=en}
C {lab_pin.sym} 2600 60 0 1 {name=l37 lab=vdd}
C {asap7/pfet_lvt.sym} 2780 60 2 1 {name=Ndis2 l=21n nfin=1 why="holds the second stage off while disabled"}
N 2800 0 2800 30 {}
C {lab_pin.sym} 2800 90 0 1 {name=l38 lab=v1}
C {lab_pin.sym} 2760 60 0 0 {name=l39 lab=en}
C {lab_pin.sym} 2800 60 0 1 {name=l40 lab=vdd}
C {ipin.sym} 0 200 2 0 {name=p2 lab=en}
C {lab_pin.sym} 60 200 0 1 {name=l41 lab=en}
N 0 200 60 200 {lab=en}
C {ipin.sym} 0 240 2 0 {name=p3 lab=vref}
C {lab_pin.sym} 60 240 0 1 {name=l42 lab=vref}
N 0 240 60 240 {lab=vref}
C {ipin.sym} 0 280 2 0 {name=p4 lab=ibias_n}
C {lab_pin.sym} 60 280 0 1 {name=l43 lab=ibias_n}
N 0 280 60 280 {lab=ibias_n}
T {wire loads} 100 820 0 0 0.25 0.25 {layer=4}
C {asap7/wire_load.sym} 120 920 0 0 {name=Cw_pa1}
C {lab_pin.sym} 120 890 0 0 {name=l44 lab=pa1}
N 120 950 120 980 {}
C {asap7/wire_load.sym} 200 920 0 0 {name=Cw_pa2}
C {lab_pin.sym} 200 890 0 0 {name=l45 lab=pa2}
N 200 950 200 980 {}
C {asap7/wire_load.sym} 280 920 0 0 {name=Cw_pb1}
C {lab_pin.sym} 280 890 0 0 {name=l46 lab=pb1}
N 280 950 280 980 {}
C {asap7/wire_load.sym} 360 920 0 0 {name=Cw_pb2}
C {lab_pin.sym} 360 890 0 0 {name=l47 lab=pb2}
N 360 950 360 980 {}
C {asap7/wire_load.sym} 440 920 0 0 {name=Cw_ia1}
C {lab_pin.sym} 440 890 0 0 {name=l48 lab=ia1}
N 440 950 440 980 {}
C {asap7/wire_load.sym} 520 920 0 0 {name=Cw_ib1}
C {lab_pin.sym} 520 890 0 0 {name=l49 lab=ib1}
N 520 950 520 980 {}
C {asap7/wire_load.sym} 600 920 0 0 {name=Cw_da}
C {lab_pin.sym} 600 890 0 0 {name=l50 lab=da}
N 600 950 600 980 {}
C {asap7/wire_load.sym} 680 920 0 0 {name=Cw_v1}
C {lab_pin.sym} 680 890 0 0 {name=l51 lab=v1}
N 680 950 680 980 {}
C {asap7/wire_load.sym} 760 920 0 0 {name=Cw_tail}
C {lab_pin.sym} 760 890 0 0 {name=l52 lab=tail}
N 760 950 760 980 {}
C {asap7/wire_load.sym} 840 920 0 0 {name=Cw_vrf}
C {lab_pin.sym} 840 890 0 0 {name=l53 lab=vrf}
N 840 950 840 980 {}
C {asap7/wire_load.sym} 920 920 0 0 {name=Cw_nd}
C {lab_pin.sym} 920 890 0 0 {name=l54 lab=nd}
N 920 950 920 980 {}
C {asap7/wire_load.sym} 1000 920 0 0 {name=Cw_pg}
C {lab_pin.sym} 1000 890 0 0 {name=l55 lab=pg}
N 1000 950 1000 980 {}
C {asap7/wire_load.sym} 1080 920 0 0 {name=Cw_fb}
C {lab_pin.sym} 1080 890 0 0 {name=l56 lab=fb}
N 1080 950 1080 980 {}
N 100 700 100 980 {lab=vss}
N 100 980 1080 980 {lab=vss}
C {iopin.sym} -60 0 2 0 {name=p5 lab=vdd}
C {iopin.sym} -60 700 2 0 {name=p6 lab=vss}
N -60 0 2800 0 {lab=vdd}
N -60 700 2100 700 {lab=vss}
