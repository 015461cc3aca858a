v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen (first placed by tools/xschem_cell.py; edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -120 30 0 0 {name=p2 lab=en}
C {opin.sym} -120 60 0 0 {name=p3 lab=gate}
C {ipin.sym} -120 90 0 0 {name=p4 lab=w0}
C {ipin.sym} -120 120 0 0 {name=p5 lab=w1}
C {ipin.sym} -120 150 0 0 {name=p6 lab=hold}
C {opin.sym} -120 180 0 0 {name=p7 lab=pulse}
C {opin.sym} -120 210 0 0 {name=p8 lab=strobe_release}
C {opin.sym} -120 240 0 0 {name=p9 lab=strobe_hold}
C {iopin.sym} -120 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -120 300 0 0 {name=p11 lab=vss}
T {gate latch, open while ref is low} -20 -60 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 0 0 0 {name=N1 l=21n nfin=1 why="minimum, gate changes at most once a period"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=skip}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {asap7/pfet_lvt.sym} 260 0 0 0 {name=N2 l=21n nfin=1 why="pairs with N1 as a transmission gate"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=skip}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {asap7/nfet_lvt.sym} 520 0 0 0 {name=N3 l=21n nfin=1 why="minimum, fire is static at every ref edge"}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=fire}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=skip}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {asap7/pfet_lvt.sym} 780 0 0 0 {name=N4 l=21n nfin=1 why="as N3"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=fire}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=skip}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 0 0 0 {name=N5 l=21n nfin=1 why="minimum, keeper"}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=skip_fb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=fire}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/pfet_lvt.sym} 1300 0 0 0 {name=N6 l=21n nfin=1 why="as N5"}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=skip_fb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=fire}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {asap7/nfet_lvt.sym} 0 140 0 0 {name=N7 l=21n nfin=1 why="minimum, closes the loop while ref is high"}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=skip_fb}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=skip}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=vss}
C {asap7/pfet_lvt.sym} 260 140 0 0 {name=N8 l=21n nfin=1 why="pairs with N7"}
C {lab_pin.sym} 280 110 0 0 {name=l29 lab=skip_fb}
C {lab_pin.sym} 240 140 0 0 {name=l30 lab=ref_n}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=skip}
C {lab_pin.sym} 280 140 0 0 {name=l32 lab=vdd}
T {start path} 500 80 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 520 140 0 0 {name=N9 l=21n nfin=30 why="three in series act as 10 fins into N15 and N16; ref on top so the stack below is already discharged"}
C {lab_pin.sym} 540 110 0 0 {name=l33 lab=start_n}
C {lab_pin.sym} 500 140 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 540 170 0 0 {name=l35 lab=start_stack1}
C {lab_pin.sym} 540 140 0 0 {name=l36 lab=vss}
C {asap7/nfet_lvt.sym} 780 140 0 0 {name=N10 l=21n nfin=30 why="as N9"}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=start_stack1}
C {lab_pin.sym} 760 140 0 0 {name=l38 lab=en}
C {lab_pin.sym} 800 170 0 0 {name=l39 lab=start_stack2}
C {lab_pin.sym} 800 140 0 0 {name=l40 lab=vss}
C {asap7/nfet_lvt.sym} 1040 140 0 0 {name=N11 l=21n nfin=30 why="as N9"}
C {lab_pin.sym} 1060 110 0 0 {name=l41 lab=start_stack2}
C {lab_pin.sym} 1020 140 0 0 {name=l42 lab=fire}
C {lab_pin.sym} 1060 170 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1060 140 0 0 {name=l44 lab=vss}
C {asap7/pfet_lvt.sym} 1300 140 0 0 {name=N12 l=21n nfin=24 why="after ref falls set_n must rise before reset falls, else a second pulse appears; scaled with the start stack"}
C {lab_pin.sym} 1320 110 0 0 {name=l45 lab=start_n}
C {lab_pin.sym} 1280 140 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1320 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 140 0 0 {name=l48 lab=vdd}
C {asap7/pfet_lvt.sym} 0 280 0 0 {name=N13 l=21n nfin=1 why="static input"}
C {lab_pin.sym} 20 250 0 0 {name=l49 lab=start_n}
C {lab_pin.sym} -20 280 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 310 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 280 0 0 {name=l52 lab=vdd}
C {asap7/pfet_lvt.sym} 260 280 0 0 {name=N14 l=21n nfin=1 why="static input"}
C {lab_pin.sym} 280 250 0 0 {name=l53 lab=start_n}
C {lab_pin.sym} 240 280 0 0 {name=l54 lab=fire}
C {lab_pin.sym} 280 310 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 280 0 0 {name=l56 lab=vdd}
C {asap7/nfet_lvt.sym} 520 280 0 0 {name=N15 l=21n nfin=60 why="fanout 5.5 into N17 and N18"}
C {lab_pin.sym} 540 250 0 0 {name=l57 lab=start}
C {lab_pin.sym} 500 280 0 0 {name=l58 lab=start_n}
C {lab_pin.sym} 540 310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l60 lab=vss}
C {asap7/pfet_lvt.sym} 780 280 0 0 {name=N16 l=21n nfin=60 why="as N15"}
C {lab_pin.sym} 800 250 0 0 {name=l61 lab=start}
C {lab_pin.sym} 760 280 0 0 {name=l62 lab=start_n}
C {lab_pin.sym} 800 310 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 800 280 0 0 {name=l64 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 280 0 0 {name=N17 l=21n nfin=332 why="scaled with the output stage, which it drives at fanout 1.4"}
C {lab_pin.sym} 1060 250 0 0 {name=l65 lab=set_n}
C {lab_pin.sym} 1020 280 0 0 {name=l66 lab=start}
C {lab_pin.sym} 1060 310 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 280 0 0 {name=l68 lab=vss}
C {asap7/pfet_lvt.sym} 1300 280 0 0 {name=N18 l=21n nfin=332 why="as N17"}
C {lab_pin.sym} 1320 250 0 0 {name=l69 lab=set_n}
C {lab_pin.sym} 1280 280 0 0 {name=l70 lab=start}
C {lab_pin.sym} 1320 310 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 280 0 0 {name=l72 lab=vdd}
T {release path} -20 360 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 420 0 0 {name=N19 l=21n nfin=3 why="with N22 sets the narrowest width, 6 ps"}
C {lab_pin.sym} 20 390 0 0 {name=l73 lab=ref_n}
C {lab_pin.sym} -20 420 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 20 450 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l76 lab=vss}
C {asap7/pfet_lvt.sym} 260 420 0 0 {name=N20 l=21n nfin=5 why="restores ref_n after ref falls, not timing critical"}
C {lab_pin.sym} 280 390 0 0 {name=l77 lab=ref_n}
C {lab_pin.sym} 240 420 0 0 {name=l78 lab=ref}
C {lab_pin.sym} 280 450 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=l80 lab=vdd}
C {asap7/nfet_lvt.sym} 520 420 0 0 {name=N21 l=21n nfin=2 why="clears delayed slowly after ref falls, see N12"}
C {lab_pin.sym} 540 390 0 0 {name=l81 lab=delayed}
C {lab_pin.sym} 500 420 0 0 {name=l82 lab=ref_n}
C {lab_pin.sym} 540 450 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=l84 lab=vss}
C {asap7/pfet_lvt.sym} 780 420 0 0 {name=N22 l=21n nfin=9 why="charges C1 and C2 at about 10 ps per width step at tt"}
C {lab_pin.sym} 800 390 0 0 {name=l85 lab=delayed}
C {lab_pin.sym} 760 420 0 0 {name=l86 lab=ref_n}
C {lab_pin.sym} 800 450 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=l88 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 420 0 0 {name=N23 l=21n nfin=6 why="about 6 ps of RC with C1, small against the step; delayed trips N25 and N26 below 0.4 V, where an NMOS passes well"}
C {lab_pin.sym} 1060 390 0 0 {name=l89 lab=delayed}
C {lab_pin.sym} 1020 420 0 0 {name=l90 lab=w0}
C {lab_pin.sym} 1060 450 0 0 {name=l91 lab=width0}
C {lab_pin.sym} 1060 420 0 0 {name=l92 lab=vss}
C {asap7/nfet_lvt.sym} 1300 420 0 0 {name=N24 l=21n nfin=12 why="twice N23 for twice the capacitor"}
C {lab_pin.sym} 1320 390 0 0 {name=l93 lab=delayed}
C {lab_pin.sym} 1280 420 0 0 {name=l94 lab=w1}
C {lab_pin.sym} 1320 450 0 0 {name=l95 lab=width1}
C {lab_pin.sym} 1320 420 0 0 {name=l96 lab=vss}
C {asap7/cap.sym} 0 560 0 0 {name=C1 value=6.3f why="one width step, about 10 ps at tt; code 10 then holds the tank about 45 ps at ss, which keeps the swing of an early tank and lifts its correction"}
C {lab_pin.sym} 0 530 0 0 {name=l97 lab=width0}
C {lab_pin.sym} 0 590 0 0 {name=l98 lab=vss}
C {asap7/cap.sym} 260 560 0 0 {name=C2 value=13.2f why="two width steps, a little over twice C1 since N24 passes less of the swing"}
C {lab_pin.sym} 260 530 0 0 {name=l99 lab=width1}
C {lab_pin.sym} 260 590 0 0 {name=l100 lab=vss}
C {asap7/nfet_lvt.sym} 520 560 0 0 {name=N25 l=21n nfin=98 why="fanout 2.7 into the reset gate"}
C {lab_pin.sym} 540 530 0 0 {name=l101 lab=release_n}
C {lab_pin.sym} 500 560 0 0 {name=l102 lab=delayed}
C {lab_pin.sym} 540 590 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 540 560 0 0 {name=l104 lab=vss}
C {asap7/pfet_lvt.sym} 780 560 0 0 {name=N26 l=21n nfin=98 why="as N25"}
C {lab_pin.sym} 800 530 0 0 {name=l105 lab=release_n}
C {lab_pin.sym} 760 560 0 0 {name=l106 lab=delayed}
C {lab_pin.sym} 800 590 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 800 560 0 0 {name=l108 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 560 0 0 {name=N27 l=21n nfin=516 why="two in series act as 258 fins into 570 fins of output stage; on the output side so reset_stack is already charged"}
C {lab_pin.sym} 1060 530 0 0 {name=l109 lab=reset}
C {lab_pin.sym} 1020 560 0 0 {name=l110 lab=release_n}
C {lab_pin.sym} 1060 590 0 0 {name=l111 lab=reset_stack}
C {lab_pin.sym} 1060 560 0 0 {name=l112 lab=vdd}
C {asap7/pfet_lvt.sym} 1300 560 0 0 {name=N28 l=21n nfin=516 why="as N27"}
C {lab_pin.sym} 1320 530 0 0 {name=l113 lab=reset_stack}
C {lab_pin.sym} 1280 560 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 1320 590 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1320 560 0 0 {name=l116 lab=vdd}
C {asap7/nfet_lvt.sym} 0 700 0 0 {name=N29 l=21n nfin=8 why="clears reset slowly after ref falls, see N12"}
C {lab_pin.sym} 20 670 0 0 {name=l117 lab=reset}
C {lab_pin.sym} -20 700 0 0 {name=l118 lab=release_n}
C {lab_pin.sym} 20 730 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l120 lab=vss}
C {asap7/nfet_lvt.sym} 260 700 0 0 {name=N30 l=21n nfin=2 why="holds reset low while hold is high, static"}
C {lab_pin.sym} 280 670 0 0 {name=l121 lab=reset}
C {lab_pin.sym} 240 700 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 280 730 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l124 lab=vss}
T {output stage} 500 640 0 0 0.25 0.25 {layer=4}
C {asap7/pfet_lvt.sym} 520 700 0 0 {name=N31 l=21n nfin=442 why="with N32 a 5 ps rising edge at tt into about 37 fF of switch gate"}
C {lab_pin.sym} 540 670 0 0 {name=l125 lab=pulse}
C {lab_pin.sym} 500 700 0 0 {name=l126 lab=set_n}
C {lab_pin.sym} 540 730 0 0 {name=l127 lab=pulse_stack}
C {lab_pin.sym} 540 700 0 0 {name=l128 lab=vdd}
C {asap7/pfet_lvt.sym} 780 700 0 0 {name=N32 l=21n nfin=294 why="in series with N31, smaller to lighten reset"}
C {lab_pin.sym} 800 670 0 0 {name=l129 lab=pulse_stack}
C {lab_pin.sym} 760 700 0 0 {name=l130 lab=reset}
C {lab_pin.sym} 800 730 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 800 700 0 0 {name=l132 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 700 0 0 {name=N33 l=21n nfin=276 why="release edge, 4.0 ps from 90 to 10% at tt into about 37 fF"}
C {lab_pin.sym} 1060 670 0 0 {name=l133 lab=pulse}
C {lab_pin.sym} 1020 700 0 0 {name=l134 lab=reset}
C {lab_pin.sym} 1060 730 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1060 700 0 0 {name=l136 lab=vss}
C {asap7/nfet_lvt.sym} 1300 700 0 0 {name=N34 l=21n nfin=36 why="ends a held pulse after ref falls, not timing critical"}
C {lab_pin.sym} 1320 670 0 0 {name=l137 lab=pulse}
C {lab_pin.sym} 1280 700 0 0 {name=l138 lab=set_n}
C {lab_pin.sym} 1320 730 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l140 lab=vss}
T {release strobe, ahead of the release by the sampler aperture} -20 780 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 840 0 0 {name=N35 l=21n nfin=12 why="strong against N36, so it trips early on the slow ramp of delayed, which follows the width code"}
C {lab_pin.sym} 20 810 0 0 {name=l141 lab=strobe_n}
C {lab_pin.sym} -20 840 0 0 {name=l142 lab=delayed}
C {lab_pin.sym} 20 870 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l144 lab=vss}
C {asap7/pfet_lvt.sym} 260 840 0 0 {name=N36 l=21n nfin=1 why="weak, only restores strobe_n after ref falls"}
C {lab_pin.sym} 280 810 0 0 {name=l145 lab=strobe_n}
C {lab_pin.sym} 240 840 0 0 {name=l146 lab=delayed}
C {lab_pin.sym} 280 870 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 280 840 0 0 {name=l148 lab=vdd}
C {asap7/nfet_lvt.sym} 520 840 0 0 {name=N37 l=21n nfin=8 why="sharp edge into one sampler clock input, about 1 fF"}
C {lab_pin.sym} 540 810 0 0 {name=l149 lab=strobe_release}
C {lab_pin.sym} 500 840 0 0 {name=l150 lab=strobe_n}
C {lab_pin.sym} 540 870 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 540 840 0 0 {name=l152 lab=vss}
C {asap7/pfet_lvt.sym} 780 840 0 0 {name=N38 l=21n nfin=24 why="in series with N40 acts as 12 fins, which with N35 puts the strobe 6 ps ahead of the release at tt"}
C {lab_pin.sym} 800 810 0 0 {name=l153 lab=strobe_release}
C {lab_pin.sym} 760 840 0 0 {name=l154 lab=strobe_n}
C {lab_pin.sym} 800 870 0 0 {name=l155 lab=release_stack}
C {lab_pin.sym} 800 840 0 0 {name=l156 lab=vdd}
C {asap7/pfet_lvt.sym} 1040 840 0 0 {name=N40 l=21n nfin=24 why="as N38, on the supply side so release_stack is already charged"}
C {lab_pin.sym} 1060 810 0 0 {name=l157 lab=release_stack}
C {lab_pin.sym} 1020 840 0 0 {name=l158 lab=late}
C {lab_pin.sym} 1060 870 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1060 840 0 0 {name=l160 lab=vdd}
C {asap7/nfet_lvt.sym} 1300 840 0 0 {name=N39 l=21n nfin=4 why="ends the strobe, not timing critical"}
C {lab_pin.sym} 1320 810 0 0 {name=l161 lab=strobe_release}
C {lab_pin.sym} 1280 840 0 0 {name=l162 lab=late}
C {lab_pin.sym} 1320 870 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1320 840 0 0 {name=l164 lab=vss}
T {hold strobe} -20 920 0 0 0.25 0.25 {layer=4}
C {asap7/nfet_lvt.sym} 0 980 0 0 {name=N43 l=21n nfin=2 why="taps ref_n before the width capacitors, so the strobe follows the pulse start"}
C {lab_pin.sym} 20 950 0 0 {name=l165 lab=hold1}
C {lab_pin.sym} -20 980 0 0 {name=l166 lab=ref_n}
C {lab_pin.sym} 20 1010 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l168 lab=vss}
C {asap7/pfet_lvt.sym} 260 980 0 0 {name=N44 l=21n nfin=2 why="as N43"}
C {lab_pin.sym} 280 950 0 0 {name=l169 lab=hold1}
C {lab_pin.sym} 240 980 0 0 {name=l170 lab=ref_n}
C {lab_pin.sym} 280 1010 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 280 980 0 0 {name=l172 lab=vdd}
C {asap7/nfet_lvt.sym} 520 980 0 0 {name=N45 l=21n nfin=2 why="fanout 5, slow enough to place the strobe just after the pulse rises"}
C {lab_pin.sym} 540 950 0 0 {name=l173 lab=hold2}
C {lab_pin.sym} 500 980 0 0 {name=l174 lab=hold1}
C {lab_pin.sym} 540 1010 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 540 980 0 0 {name=l176 lab=vss}
C {asap7/pfet_lvt.sym} 780 980 0 0 {name=N46 l=21n nfin=2 why="as N45"}
C {lab_pin.sym} 800 950 0 0 {name=l177 lab=hold2}
C {lab_pin.sym} 760 980 0 0 {name=l178 lab=hold1}
C {lab_pin.sym} 800 1010 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 800 980 0 0 {name=l180 lab=vdd}
C {asap7/nfet_lvt.sym} 1040 980 0 0 {name=N47 l=21n nfin=10 why="sharp edge into one sampler clock input, about 1.2 fF"}
C {lab_pin.sym} 1060 950 0 0 {name=l181 lab=strobe_hold}
C {lab_pin.sym} 1020 980 0 0 {name=l182 lab=hold2}
C {lab_pin.sym} 1060 1010 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1060 980 0 0 {name=l184 lab=vss}
C {asap7/pfet_lvt.sym} 1300 980 0 0 {name=N48 l=21n nfin=20 why="in series with N42 acts as 10 fins, as N47"}
C {lab_pin.sym} 1320 950 0 0 {name=l185 lab=strobe_hold}
C {lab_pin.sym} 1280 980 0 0 {name=l186 lab=hold2}
C {lab_pin.sym} 1320 1010 0 0 {name=l187 lab=hold_stack}
C {lab_pin.sym} 1320 980 0 0 {name=l188 lab=vdd}
C {asap7/pfet_lvt.sym} 0 1120 0 0 {name=N42 l=21n nfin=20 why="as N48, on the supply side"}
C {lab_pin.sym} 20 1090 0 0 {name=l189 lab=hold_stack}
C {lab_pin.sym} -20 1120 0 0 {name=l190 lab=late}
C {lab_pin.sym} 20 1150 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l192 lab=vdd}
C {asap7/nfet_lvt.sym} 260 1120 0 0 {name=N41 l=21n nfin=4 why="ends the strobe, not timing critical"}
C {lab_pin.sym} 280 1090 0 0 {name=l193 lab=strobe_hold}
C {lab_pin.sym} 240 1120 0 0 {name=l194 lab=late}
C {lab_pin.sym} 280 1150 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l196 lab=vss}
T {strobe end} 500 1060 0 0 0.25 0.25 {layer=4}
C {asap7/res.sym} 520 1120 0 0 {name=R1 value=18k why="with C3 ends both strobes about 110 ps after they rise at tt (150 ss, 75 ff); taken from strobe_n so that the end signal falls only after strobe_n is high again, which leaves no strobe at the falling reference edge; a sampler left in evaluation loads the tank more and pulled it 1.9% slower at ss"}
C {lab_pin.sym} 520 1090 0 0 {name=l197 lab=strobe_n}
C {lab_pin.sym} 520 1150 0 0 {name=l198 lab=slow}
C {asap7/cap.sym} 780 1120 0 0 {name=C3 value=4f why="with R1, the strobe length"}
C {lab_pin.sym} 780 1090 0 0 {name=l199 lab=slow}
C {lab_pin.sym} 780 1150 0 0 {name=l200 lab=vss}
C {asap7/nfet_lvt.sym} 1040 1120 0 0 {name=N49 l=21n nfin=4 why="fanout 6 into the strobe drivers, whose falling edges are not timing critical"}
C {lab_pin.sym} 1060 1090 0 0 {name=l201 lab=late}
C {lab_pin.sym} 1020 1120 0 0 {name=l202 lab=slow}
C {lab_pin.sym} 1060 1150 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1060 1120 0 0 {name=l204 lab=vss}
C {asap7/pfet_lvt.sym} 1300 1120 0 0 {name=N50 l=21n nfin=4 why="as N49"}
C {lab_pin.sym} 1320 1090 0 0 {name=l205 lab=late}
C {lab_pin.sym} 1280 1120 0 0 {name=l206 lab=slow}
C {lab_pin.sym} 1320 1150 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1320 1120 0 0 {name=l208 lab=vdd}
C {asap7/wire_load.sym} 0 1260 0 0 {name=Cw_skip}
C {lab_pin.sym} 0 1230 0 0 {name=l209 lab=skip}
C {lab_pin.sym} 0 1290 0 0 {name=l210 lab=vss}
C {asap7/wire_load.sym} 260 1260 0 0 {name=Cw_fire}
C {lab_pin.sym} 260 1230 0 0 {name=l211 lab=fire}
C {lab_pin.sym} 260 1290 0 0 {name=l212 lab=vss}
C {asap7/wire_load.sym} 520 1260 0 0 {name=Cw_skip_fb}
C {lab_pin.sym} 520 1230 0 0 {name=l213 lab=skip_fb}
C {lab_pin.sym} 520 1290 0 0 {name=l214 lab=vss}
C {asap7/wire_load.sym} 780 1260 0 0 {name=Cw_start_n}
C {lab_pin.sym} 780 1230 0 0 {name=l215 lab=start_n}
C {lab_pin.sym} 780 1290 0 0 {name=l216 lab=vss}
C {asap7/wire_load.sym} 1040 1260 0 0 {name=Cw_start_stack1}
C {lab_pin.sym} 1040 1230 0 0 {name=l217 lab=start_stack1}
C {lab_pin.sym} 1040 1290 0 0 {name=l218 lab=vss}
C {asap7/wire_load.sym} 1300 1260 0 0 {name=Cw_start_stack2}
C {lab_pin.sym} 1300 1230 0 0 {name=l219 lab=start_stack2}
C {lab_pin.sym} 1300 1290 0 0 {name=l220 lab=vss}
C {asap7/wire_load.sym} 0 1400 0 0 {name=Cw_start}
C {lab_pin.sym} 0 1370 0 0 {name=l221 lab=start}
C {lab_pin.sym} 0 1430 0 0 {name=l222 lab=vss}
C {asap7/wire_load.sym} 260 1400 0 0 {name=Cw_set_n}
C {lab_pin.sym} 260 1370 0 0 {name=l223 lab=set_n}
C {lab_pin.sym} 260 1430 0 0 {name=l224 lab=vss}
C {asap7/wire_load.sym} 520 1400 0 0 {name=Cw_ref_n}
C {lab_pin.sym} 520 1370 0 0 {name=l225 lab=ref_n}
C {lab_pin.sym} 520 1430 0 0 {name=l226 lab=vss}
C {asap7/wire_load.sym} 780 1400 0 0 {name=Cw_delayed}
C {lab_pin.sym} 780 1370 0 0 {name=l227 lab=delayed}
C {lab_pin.sym} 780 1430 0 0 {name=l228 lab=vss}
C {asap7/wire_load.sym} 1040 1400 0 0 {name=Cw_width0}
C {lab_pin.sym} 1040 1370 0 0 {name=l229 lab=width0}
C {lab_pin.sym} 1040 1430 0 0 {name=l230 lab=vss}
C {asap7/wire_load.sym} 1300 1400 0 0 {name=Cw_width1}
C {lab_pin.sym} 1300 1370 0 0 {name=l231 lab=width1}
C {lab_pin.sym} 1300 1430 0 0 {name=l232 lab=vss}
C {asap7/wire_load.sym} 0 1540 0 0 {name=Cw_release_n}
C {lab_pin.sym} 0 1510 0 0 {name=l233 lab=release_n}
C {lab_pin.sym} 0 1570 0 0 {name=l234 lab=vss}
C {asap7/wire_load.sym} 260 1540 0 0 {name=Cw_reset}
C {lab_pin.sym} 260 1510 0 0 {name=l235 lab=reset}
C {lab_pin.sym} 260 1570 0 0 {name=l236 lab=vss}
C {asap7/wire_load.sym} 520 1540 0 0 {name=Cw_reset_stack}
C {lab_pin.sym} 520 1510 0 0 {name=l237 lab=reset_stack}
C {lab_pin.sym} 520 1570 0 0 {name=l238 lab=vss}
C {asap7/wire_load.sym} 780 1540 0 0 {name=Cw_pulse_stack}
C {lab_pin.sym} 780 1510 0 0 {name=l239 lab=pulse_stack}
C {lab_pin.sym} 780 1570 0 0 {name=l240 lab=vss}
C {asap7/wire_load.sym} 1040 1540 0 0 {name=Cw_strobe_n}
C {lab_pin.sym} 1040 1510 0 0 {name=l241 lab=strobe_n}
C {lab_pin.sym} 1040 1570 0 0 {name=l242 lab=vss}
C {asap7/wire_load.sym} 1300 1540 0 0 {name=Cw_release_stack}
C {lab_pin.sym} 1300 1510 0 0 {name=l243 lab=release_stack}
C {lab_pin.sym} 1300 1570 0 0 {name=l244 lab=vss}
C {asap7/wire_load.sym} 0 1680 0 0 {name=Cw_hold_stack}
C {lab_pin.sym} 0 1650 0 0 {name=l245 lab=hold_stack}
C {lab_pin.sym} 0 1710 0 0 {name=l246 lab=vss}
C {asap7/wire_load.sym} 260 1680 0 0 {name=Cw_slow}
C {lab_pin.sym} 260 1650 0 0 {name=l247 lab=slow}
C {lab_pin.sym} 260 1710 0 0 {name=l248 lab=vss}
C {asap7/wire_load.sym} 520 1680 0 0 {name=Cw_late}
C {lab_pin.sym} 520 1650 0 0 {name=l249 lab=late}
C {lab_pin.sym} 520 1710 0 0 {name=l250 lab=vss}
C {asap7/wire_load.sym} 780 1680 0 0 {name=Cw_hold1}
C {lab_pin.sym} 780 1650 0 0 {name=l251 lab=hold1}
C {lab_pin.sym} 780 1710 0 0 {name=l252 lab=vss}
C {asap7/wire_load.sym} 1040 1680 0 0 {name=Cw_hold2}
C {lab_pin.sym} 1040 1650 0 0 {name=l253 lab=hold2}
C {lab_pin.sym} 1040 1710 0 0 {name=l254 lab=vss}
