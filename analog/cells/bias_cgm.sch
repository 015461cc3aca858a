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
T {beta multiplier} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=80 why="0.3 uA per fin, the density the fine DAC mirrors; 25 uA keeps the line stiff against the DAC switch kicks"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/nfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=320 why="four times N1, so gm of N1 is ln(4)/R1 in weak inversion"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ibias_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=src}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/pfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=40 why="equal to N4, forces equal branch currents"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ibias_n}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias_p}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=40 why="diode of the PMOS mirror"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=ibias_p}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias_p}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/res.sym} 1040 0 0 0 {name=R1 value=1.8k why="sets 25 uA through n Vt ln(4)/R"}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=src}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
T {enable} 1280 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 1300 0 0 0 {name=N5 l=21n nfin=1 why="logic inverter, minimum size"}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {asap7/pfet_lvt.sym} 0 140 0 0 {name=N6 l=21n nfin=1 why="logic inverter, minimum size"}
C {lab_pin.sym} 20 110 0 0 {name=l23 lab=enb}
C {lab_pin.sym} -20 140 0 0 {name=l24 lab=en}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 140 0 0 {name=l26 lab=vdd}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N7 l=21n nfin=2 why="pulls the PMOS line to vdd when disabled"}
C {lab_pin.sym} 280 110 0 0 {name=l27 lab=ibias_p}
C {lab_pin.sym} 240 140 0 0 {name=l28 lab=en}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 140 0 0 {name=l30 lab=vdd}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N8 l=21n nfin=2 why="pulls the NMOS line to vss when disabled"}
C {lab_pin.sym} 540 110 0 0 {name=l31 lab=ibias_n}
C {lab_pin.sym} 500 140 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l34 lab=vss}
T {start-up} 760 80 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 780 140 0 0 {name=R2 value=1000k why="0.7 uA pull-up, weaker than N10 once the bias runs"}
C {lab_pin.sym} 780 110 0 0 {name=l35 lab=en}
C {lab_pin.sym} 780 170 0 0 {name=l36 lab=start}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N9 l=21n nfin=1 why="pulls the PMOS line down from the zero-current state"}
C {lab_pin.sym} 1060 110 0 0 {name=l37 lab=ibias_p}
C {lab_pin.sym} 1020 140 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1060 170 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l40 lab=vss}
C {asap7/nfet_lvt.sym} 1300 140 0 0 {name=N10 l=21n nfin=16 why="sinks about 5 uA at the running bias, which turns N9 off"}
C {lab_pin.sym} 1320 110 0 0 {name=l41 lab=start}
C {lab_pin.sym} 1280 140 0 0 {name=l42 lab=ibias_n}
C {lab_pin.sym} 1320 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l44 lab=vss}
C {asap7/wire_load.sym} 0 280 0 0 {name=Cw_src}
C {lab_pin.sym} 0 250 0 0 {name=l45 lab=src}
C {lab_pin.sym} 0 310 0 0 {name=l46 lab=vss}
C {asap7/wire_load.sym} 260 280 0 0 {name=Cw_enb}
C {lab_pin.sym} 260 250 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 260 310 0 0 {name=l48 lab=vss}
C {asap7/wire_load.sym} 520 280 0 0 {name=Cw_start}
C {lab_pin.sym} 520 250 0 0 {name=l49 lab=start}
C {lab_pin.sym} 520 310 0 0 {name=l50 lab=vss}
