v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen (edit here)} -60 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 720 0 0 {name=p1 lab=ref}
C {ipin.sym} 1020 210 0 0 {name=p2 lab=en}
C {opin.sym} 20 160 2 0 {name=p3 lab=gate}
C {ipin.sym} 700 750 0 0 {name=p4 lab=w0}
C {ipin.sym} 1440 750 0 0 {name=p5 lab=w1}
C {ipin.sym} 2560 590 0 0 {name=p6 lab=hold}
C {opin.sym} 2920 230 0 0 {name=p7 lab=pulse}
C {opin.sym} 1020 1350 0 0 {name=p8 lab=strobe_release}
C {opin.sym} 2400 1350 0 0 {name=p9 lab=strobe_hold}
C {iopin.sym} -60 0 2 0 {name=p10 lab=vdd}
C {iopin.sym} -60 320 2 0 {name=p11 lab=vss}
C {asap7/nfet_lvt.sym} 120 80 3 1 {name=N1 l=21n nfin=1 why="minimum, gate changes at most once a period"}
C {asap7/pfet_lvt.sym} 120 240 3 0 {name=N2 l=21n nfin=1 why="pairs with N1 as a transmission gate"}
C {asap7/nfet_lvt.sym} 340 290 0 0 {name=N3 l=21n nfin=1 why="minimum, fire is static at every ref edge"}
C {asap7/pfet_lvt.sym} 340 30 2 1 {name=N4 l=21n nfin=1 why="as N3"}
C {asap7/nfet_lvt.sym} 570 290 0 0 {name=N5 l=21n nfin=1 why="minimum, keeper"}
C {asap7/pfet_lvt.sym} 570 30 2 1 {name=N6 l=21n nfin=1 why="as N5"}
C {asap7/nfet_lvt.sym} 800 80 3 1 {name=N7 l=21n nfin=1 why="minimum, closes the loop while ref is high"}
C {asap7/pfet_lvt.sym} 800 240 3 0 {name=N8 l=21n nfin=1 why="pairs with N7"}
C {asap7/nfet_lvt.sym} 1080 130 0 0 {name=N9 l=21n nfin=30 why="three in series act as 10 fins into N15 and N16; ref on top so the stack below is already discharged"}
C {asap7/nfet_lvt.sym} 1080 210 0 0 {name=N10 l=21n nfin=30 why="as N9"}
C {asap7/nfet_lvt.sym} 1080 290 0 0 {name=N11 l=21n nfin=30 why="as N9"}
C {asap7/pfet_lvt.sym} 1080 30 2 1 {name=N12 l=21n nfin=24 why="after ref falls set_n must rise before reset falls, else a second pulse appears; scaled with the start stack"}
C {asap7/pfet_lvt.sym} 1580 30 2 1 {name=N13 l=21n nfin=1 why="static input"}
C {asap7/pfet_lvt.sym} 1760 30 2 1 {name=N14 l=21n nfin=1 why="static input"}
C {asap7/nfet_lvt.sym} 1940 290 0 0 {name=N15 l=21n nfin=60 why="fanout 5.5 into N17 and N18"}
C {asap7/pfet_lvt.sym} 1940 30 2 1 {name=N16 l=21n nfin=60 why="as N15"}
C {asap7/nfet_lvt.sym} 2160 290 0 0 {name=N17 l=21n nfin=332 why="scaled with the output stage, which it drives at fanout 1.4"}
C {asap7/pfet_lvt.sym} 2160 30 2 1 {name=N18 l=21n nfin=332 why="as N17"}
C {asap7/nfet_lvt.sym} 80 850 0 0 {name=N19 l=21n nfin=3 why="with N22 sets the narrowest width, 10 ps at tt"}
C {asap7/pfet_lvt.sym} 80 590 2 1 {name=N20 l=21n nfin=5 why="restores ref_n after ref falls, not timing critical"}
C {asap7/nfet_lvt.sym} 380 850 0 0 {name=N21 l=21n nfin=2 why="clears delayed slowly after ref falls, see N12"}
C {asap7/pfet_lvt.sym} 380 590 2 1 {name=N22 l=21n nfin=9 why="charges C1 and C2 at about 3.2 ps per width step"}
C {asap7/nfet_lvt.sym} 760 750 0 0 {name=N23 l=21n nfin=6 why="about 2 ps of RC with C1, small against the step; delayed trips N25 and N26 below 0.4 V, where an NMOS passes well"}
C {asap7/nfet_lvt.sym} 1500 750 0 0 {name=N24 l=21n nfin=12 why="twice N23 for twice the capacitor"}
C {asap7/cap.sym} 780 830 0 0 {name=C1 value=2.1f why="one width step, 3.2 ps"}
C {asap7/cap.sym} 1520 830 0 0 {name=C2 value=4.4f why="two width steps, a little over twice C1 since N24 passes less of the swing"}
C {asap7/nfet_lvt.sym} 1920 850 0 0 {name=N25 l=21n nfin=56 why="light gate load on delayed, whose ramp sets the width and the strobe"}
C {asap7/pfet_lvt.sym} 1920 590 2 1 {name=N26 l=21n nfin=56 why="as N25"}
C {asap7/pfet_lvt.sym} 2640 670 2 1 {name=N27 l=21n nfin=516 why="two in series act as 258 fins into 570 fins of output stage; on the output side so reset_stack is already charged"}
C {asap7/pfet_lvt.sym} 2640 590 2 1 {name=N28 l=21n nfin=516 why="as N27"}
C {asap7/nfet_lvt.sym} 2640 850 0 0 {name=N29 l=21n nfin=8 why="clears reset slowly after ref falls, see N12"}
C {asap7/nfet_lvt.sym} 2900 850 0 0 {name=N30 l=21n nfin=2 why="holds reset low while hold is high, static"}
C {asap7/pfet_lvt.sym} 2480 110 2 1 {name=N31 l=21n nfin=442 why="with N32 a 5 ps rising edge at tt into about 37 fF of switch gate"}
C {asap7/pfet_lvt.sym} 2480 30 2 1 {name=N32 l=21n nfin=294 why="in series with N31, smaller to lighten reset"}
C {asap7/nfet_lvt.sym} 2740 290 0 0 {name=N33 l=21n nfin=276 why="release edge, 4.0 ps from 90 to 10% at tt into about 37 fF"}
C {asap7/nfet_lvt.sym} 2480 290 0 0 {name=N34 l=21n nfin=36 why="ends a held pulse after ref falls, not timing critical"}
C {asap7/nfet_lvt.sym} 80 1410 0 0 {name=N35 l=21n nfin=8 why="against N36 sets where the strobe trips on the ramp of delayed, and with N25 and N51 in the release path a lead of 10 ps at tt, 14 at ss and 8 at ff, so the sampler decides where a pulse does no work"}
C {asap7/pfet_lvt.sym} 80 1150 2 1 {name=N36 l=21n nfin=1 why="weak, only restores strobe_n after ref falls"}
C {asap7/nfet_lvt.sym} 560 1410 0 0 {name=N37 l=21n nfin=8 why="sharp edge into one sampler clock input, about 1 fF"}
C {asap7/pfet_lvt.sym} 560 1230 2 1 {name=N38 l=21n nfin=24 why="in series with N40 acts as 12 fins, a sharp edge into one sampler clock input"}
C {asap7/pfet_lvt.sym} 560 1150 2 1 {name=N40 l=21n nfin=24 why="as N38, on the supply side so release_stack is already charged"}
C {asap7/nfet_lvt.sym} 820 1410 0 0 {name=N39 l=21n nfin=4 why="ends the strobe, not timing critical"}
C {asap7/nfet_lvt.sym} 1240 1410 0 0 {name=N43 l=21n nfin=2 why="taps ref_n before the width capacitors, so the strobe follows the pulse start"}
C {asap7/pfet_lvt.sym} 1240 1150 2 1 {name=N44 l=21n nfin=2 why="as N43"}
C {asap7/nfet_lvt.sym} 1600 1410 0 0 {name=N45 l=21n nfin=2 why="fanout 5, slow enough to place the strobe just after the pulse rises"}
C {asap7/pfet_lvt.sym} 1600 1150 2 1 {name=N46 l=21n nfin=2 why="as N45"}
C {asap7/nfet_lvt.sym} 1940 1410 0 0 {name=N47 l=21n nfin=10 why="sharp edge into one sampler clock input, about 1.2 fF"}
C {asap7/pfet_lvt.sym} 1940 1230 2 1 {name=N48 l=21n nfin=20 why="in series with N42 acts as 10 fins, as N47"}
C {asap7/pfet_lvt.sym} 1940 1150 2 1 {name=N42 l=21n nfin=20 why="as N48, on the supply side"}
C {asap7/nfet_lvt.sym} 2200 1410 0 0 {name=N41 l=21n nfin=4 why="ends the strobe, not timing critical"}
C {asap7/res.sym} 2580 1230 0 0 {name=R1 value=18k why="with C3 ends both strobes about 110 ps after they rise at tt (150 ss, 75 ff); taken from strobe_n so that the end signal falls only after strobe_n is high again, which leaves no strobe at the falling reference edge; a sampler left in evaluation loads the tank more and pulled it 1.9% slower at ss"}
C {asap7/cap.sym} 2580 1370 0 0 {name=C3 value=4f why="with R1, the strobe length"}
C {asap7/nfet_lvt.sym} 2700 1410 0 0 {name=N49 l=21n nfin=4 why="fanout 6 into the strobe drivers, whose falling edges are not timing critical"}
C {asap7/pfet_lvt.sym} 2700 1150 2 1 {name=N50 l=21n nfin=4 why="as N49"}
C {asap7/wire_load.sym} 40 1970 0 0 {name=Cw_skip}
C {asap7/wire_load.sym} 170 1970 0 0 {name=Cw_fire}
C {asap7/wire_load.sym} 300 1970 0 0 {name=Cw_skip_fb}
C {asap7/wire_load.sym} 430 1970 0 0 {name=Cw_start_n}
C {asap7/wire_load.sym} 560 1970 0 0 {name=Cw_start_stack1}
C {asap7/wire_load.sym} 690 1970 0 0 {name=Cw_start_stack2}
C {asap7/wire_load.sym} 820 1970 0 0 {name=Cw_start}
C {asap7/wire_load.sym} 950 1970 0 0 {name=Cw_set_n}
C {asap7/wire_load.sym} 1080 1970 0 0 {name=Cw_ref_n}
C {asap7/wire_load.sym} 1210 1970 0 0 {name=Cw_delayed}
C {asap7/wire_load.sym} 1340 1970 0 0 {name=Cw_width0}
C {asap7/wire_load.sym} 1470 1970 0 0 {name=Cw_width1}
C {asap7/wire_load.sym} 1600 1970 0 0 {name=Cw_release_n}
C {asap7/wire_load.sym} 1730 1970 0 0 {name=Cw_reset}
C {asap7/wire_load.sym} 1860 1970 0 0 {name=Cw_reset_stack}
C {asap7/wire_load.sym} 1990 1970 0 0 {name=Cw_pulse_stack}
C {asap7/wire_load.sym} 2120 1970 0 0 {name=Cw_strobe_n}
C {asap7/wire_load.sym} 2250 1970 0 0 {name=Cw_release_stack}
C {asap7/wire_load.sym} 2380 1970 0 0 {name=Cw_hold_stack}
C {asap7/wire_load.sym} 2510 1970 0 0 {name=Cw_slow}
C {asap7/wire_load.sym} 2640 1970 0 0 {name=Cw_late}
C {asap7/wire_load.sym} 2770 1970 0 0 {name=Cw_hold1}
C {asap7/wire_load.sym} 2900 1970 0 0 {name=Cw_hold2}
T {gate latch, open while ref is low} 0 -60 0 0 0.25 0.25 {layer=4}
N 90 100 90 160 {lab=gate}
N 90 160 90 220 {lab=gate}
N 150 100 150 160 {lab=skip}
N 150 160 150 220 {lab=skip}
C {lab_pin.sym} 120 100 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 120 220 0 1 {name=l2 lab=vdd}
N 120 60 120 40 {lab=ref_n}
C {lab_pin.sym} 120 40 0 0 {name=l3 lab=ref_n}
N 120 260 120 280 {lab=ref}
C {lab_pin.sym} 120 280 0 0 {name=l4 lab=ref}
N 20 160 90 160 {lab=gate}
N 360 30 360 0 {lab=vdd}
N 360 290 360 320 {lab=vss}
N 320 30 320 160 {lab=skip}
N 320 160 320 290 {lab=skip}
N 360 60 360 160 {lab=fire}
N 360 160 360 260 {lab=fire}
N 150 160 240 160 {lab=skip}
N 240 160 320 160 {lab=skip}
C {lab_pin.sym} 240 160 0 1 {name=l5 lab=skip}
N 590 30 590 0 {lab=vdd}
N 590 290 590 320 {lab=vss}
N 550 30 550 160 {lab=fire}
N 550 160 550 290 {lab=fire}
N 590 60 590 160 {lab=skip_fb}
N 590 160 590 260 {lab=skip_fb}
N 360 160 450 160 {lab=fire}
N 450 160 550 160 {lab=fire}
C {lab_pin.sym} 450 160 0 1 {name=l6 lab=fire}
N 770 100 770 160 {lab=skip_fb}
N 770 160 770 220 {lab=skip_fb}
N 830 100 830 160 {lab=skip}
N 830 160 830 220 {lab=skip}
C {lab_pin.sym} 800 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l8 lab=vdd}
N 800 60 800 40 {lab=ref}
C {lab_pin.sym} 800 40 0 0 {name=l9 lab=ref}
N 800 260 800 280 {lab=ref_n}
C {lab_pin.sym} 800 280 0 0 {name=l10 lab=ref_n}
N 590 160 680 160 {lab=skip_fb}
N 680 160 770 160 {lab=skip_fb}
C {lab_pin.sym} 680 160 0 1 {name=l11 lab=skip_fb}
N 830 160 890 160 {lab=skip}
C {lab_pin.sym} 890 160 0 1 {name=l12 lab=skip}
T {start path} 1040 -60 0 0 0.25 0.25 {layer=4}
N 1100 30 1100 0 {lab=vdd}
N 1600 30 1600 0 {lab=vdd}
N 1780 30 1780 0 {lab=vdd}
N 1100 60 1100 80 {lab=start_n}
N 1100 80 1100 100 {lab=start_n}
N 1100 80 1600 80 {lab=start_n}
N 1600 80 1780 80 {lab=start_n}
N 1780 80 1860 80 {lab=start_n}
N 1860 80 1860 160 {lab=start_n}
N 1600 60 1600 80 {lab=start_n}
C {lab_pin.sym} 1860 80 0 1 {name=l13 lab=start_n}
N 1780 60 1780 80 {lab=start_n}
N 1100 160 1100 170 {lab=start_stack1}
N 1100 170 1100 180 {lab=start_stack1}
C {lab_pin.sym} 1100 170 0 1 {name=l14 lab=start_stack1}
N 1100 240 1100 250 {lab=start_stack2}
N 1100 250 1100 260 {lab=start_stack2}
C {lab_pin.sym} 1100 250 0 1 {name=l15 lab=start_stack2}
C {lab_pin.sym} 1100 130 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1100 210 0 1 {name=l17 lab=vss}
N 1100 290 1100 320 {lab=vss}
N 1060 30 1060 80 {lab=ref}
N 1060 80 1060 130 {lab=ref}
C {lab_pin.sym} 1060 80 0 0 {name=l18 lab=ref}
N 1060 210 1020 210 {lab=en}
C {lab_pin.sym} 1060 290 0 0 {name=l19 lab=fire}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1740 30 0 0 {name=l21 lab=fire}
N 1960 30 1960 0 {lab=vdd}
N 1960 290 1960 320 {lab=vss}
N 1920 30 1920 160 {lab=start_n}
N 1920 160 1920 290 {lab=start_n}
N 1960 60 1960 160 {lab=start}
N 1960 160 1960 260 {lab=start}
N 1860 160 1920 160 {lab=start_n}
N 2180 30 2180 0 {lab=vdd}
N 2180 290 2180 320 {lab=vss}
N 2140 30 2140 160 {lab=start}
N 2140 160 2140 290 {lab=start}
N 2180 60 2180 160 {lab=set_n}
N 2180 160 2180 260 {lab=set_n}
N 1960 160 2050 160 {lab=start}
N 2050 160 2140 160 {lab=start}
C {lab_pin.sym} 2050 160 0 1 {name=l22 lab=start}
T {output stage} 2440 -60 0 0 0.25 0.25 {layer=4}
N 2500 30 2500 0 {lab=vdd}
C {lab_pin.sym} 2500 110 0 1 {name=l23 lab=vdd}
N 2500 290 2500 320 {lab=vss}
N 2760 290 2760 320 {lab=vss}
N 2500 60 2500 70 {lab=pulse_stack}
N 2500 70 2500 80 {lab=pulse_stack}
C {lab_pin.sym} 2500 70 0 1 {name=l24 lab=pulse_stack}
N 2460 110 2460 160 {lab=set_n}
N 2460 160 2460 290 {lab=set_n}
N 2500 140 2500 230 {lab=pulse}
N 2500 230 2500 260 {lab=pulse}
N 2500 230 2760 230 {lab=pulse}
N 2760 230 2760 260 {lab=pulse}
N 2760 230 2920 230 {lab=pulse}
N 2180 160 2320 160 {lab=set_n}
N 2320 160 2460 160 {lab=set_n}
C {lab_pin.sym} 2320 160 0 1 {name=l25 lab=set_n}
C {lab_pin.sym} 2460 30 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 2720 290 0 0 {name=l27 lab=reset}
T {release path} 0 500 0 0 0.25 0.25 {layer=4}
N 100 590 100 560 {lab=vdd}
N 100 850 100 880 {lab=vss}
N 60 590 60 720 {lab=ref}
N 60 720 60 850 {lab=ref}
N 100 620 100 720 {lab=ref_n}
N 100 720 100 820 {lab=ref_n}
N 0 720 60 720 {lab=ref}
N 400 590 400 560 {lab=vdd}
N 400 850 400 880 {lab=vss}
N 360 590 360 720 {lab=ref_n}
N 360 720 360 850 {lab=ref_n}
N 400 620 400 720 {lab=delayed}
N 400 720 400 820 {lab=delayed}
N 100 720 220 720 {lab=ref_n}
N 220 720 360 720 {lab=ref_n}
C {lab_pin.sym} 220 720 0 1 {name=l28 lab=ref_n}
N 780 780 780 790 {lab=width0}
N 780 790 780 800 {lab=width0}
C {lab_pin.sym} 780 790 0 1 {name=l29 lab=width0}
N 780 860 780 880 {lab=vss}
C {lab_pin.sym} 780 750 0 1 {name=l30 lab=vss}
N 700 750 740 750 {lab=w0}
N 1520 780 1520 790 {lab=width1}
N 1520 790 1520 800 {lab=width1}
C {lab_pin.sym} 1520 790 0 1 {name=l31 lab=width1}
N 1520 860 1520 880 {lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l32 lab=vss}
N 1440 750 1480 750 {lab=w1}
N 1940 590 1940 560 {lab=vdd}
N 1940 850 1940 880 {lab=vss}
N 1900 590 1900 720 {lab=delayed}
N 1900 720 1900 850 {lab=delayed}
N 400 720 560 720 {lab=delayed}
N 560 720 780 720 {lab=delayed}
N 780 720 1520 720 {lab=delayed}
N 1520 720 1900 720 {lab=delayed}
C {lab_pin.sym} 560 720 0 1 {name=l33 lab=delayed}
N 2660 590 2660 560 {lab=vdd}
C {lab_pin.sym} 2660 670 0 1 {name=l34 lab=vdd}
N 2660 850 2660 880 {lab=vss}
N 2920 850 2920 880 {lab=vss}
N 2660 620 2660 630 {lab=reset_stack}
N 2660 630 2660 640 {lab=reset_stack}
C {lab_pin.sym} 2660 630 0 1 {name=l35 lab=reset_stack}
N 2620 670 2620 720 {lab=release_n}
N 2620 720 2620 850 {lab=release_n}
N 2660 700 2660 790 {lab=reset}
N 2660 790 2660 820 {lab=reset}
N 2660 790 2920 790 {lab=reset}
N 2920 790 2920 820 {lab=reset}
N 2920 790 3120 790 {lab=reset}
N 2560 590 2620 590 {lab=hold}
C {lab_pin.sym} 2880 850 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 3120 790 0 1 {name=l38 lab=reset}
T {release strobe, ahead of the release by the sampler aperture and the no-work offset} 0 1060 0 0 0.25 0.25 {layer=4}
N 100 1150 100 1120 {lab=vdd}
N 100 1410 100 1440 {lab=vss}
N 60 1150 60 1280 {lab=delayed}
N 60 1280 60 1410 {lab=delayed}
N 100 1180 100 1280 {lab=strobe_n}
N 100 1280 100 1380 {lab=strobe_n}
C {lab_pin.sym} 60 1280 0 0 {name=l39 lab=delayed}
N 580 1150 580 1120 {lab=vdd}
C {lab_pin.sym} 580 1230 0 1 {name=l40 lab=vdd}
N 580 1410 580 1440 {lab=vss}
N 840 1410 840 1440 {lab=vss}
N 580 1180 580 1190 {lab=release_stack}
N 580 1190 580 1200 {lab=release_stack}
C {lab_pin.sym} 580 1190 0 1 {name=l41 lab=release_stack}
N 540 1230 540 1280 {lab=strobe_n}
N 540 1280 540 1410 {lab=strobe_n}
N 580 1260 580 1350 {lab=strobe_release}
N 580 1350 580 1380 {lab=strobe_release}
N 580 1350 840 1350 {lab=strobe_release}
N 840 1350 840 1380 {lab=strobe_release}
N 840 1350 1020 1350 {lab=strobe_release}
N 100 1280 300 1280 {lab=strobe_n}
N 300 1280 540 1280 {lab=strobe_n}
C {lab_pin.sym} 300 1280 0 1 {name=l42 lab=strobe_n}
C {lab_pin.sym} 540 1150 0 0 {name=l43 lab=late}
C {lab_pin.sym} 800 1410 0 0 {name=l44 lab=late}
T {hold strobe} 1200 1060 0 0 0.25 0.25 {layer=4}
N 1260 1150 1260 1120 {lab=vdd}
N 1260 1410 1260 1440 {lab=vss}
N 1220 1150 1220 1280 {lab=ref_n}
N 1220 1280 1220 1410 {lab=ref_n}
N 1260 1180 1260 1280 {lab=hold1}
N 1260 1280 1260 1380 {lab=hold1}
C {lab_pin.sym} 1220 1280 0 0 {name=l45 lab=ref_n}
N 1620 1150 1620 1120 {lab=vdd}
N 1620 1410 1620 1440 {lab=vss}
N 1580 1150 1580 1280 {lab=hold1}
N 1580 1280 1580 1410 {lab=hold1}
N 1620 1180 1620 1280 {lab=hold2}
N 1620 1280 1620 1380 {lab=hold2}
N 1260 1280 1420 1280 {lab=hold1}
N 1420 1280 1580 1280 {lab=hold1}
C {lab_pin.sym} 1420 1280 0 1 {name=l46 lab=hold1}
N 1960 1150 1960 1120 {lab=vdd}
C {lab_pin.sym} 1960 1230 0 1 {name=l47 lab=vdd}
N 1960 1410 1960 1440 {lab=vss}
N 2220 1410 2220 1440 {lab=vss}
N 1960 1180 1960 1190 {lab=hold_stack}
N 1960 1190 1960 1200 {lab=hold_stack}
C {lab_pin.sym} 1960 1190 0 1 {name=l48 lab=hold_stack}
N 1920 1230 1920 1280 {lab=hold2}
N 1920 1280 1920 1410 {lab=hold2}
N 1960 1260 1960 1350 {lab=strobe_hold}
N 1960 1350 1960 1380 {lab=strobe_hold}
N 1960 1350 2220 1350 {lab=strobe_hold}
N 2220 1350 2220 1380 {lab=strobe_hold}
N 2220 1350 2400 1350 {lab=strobe_hold}
N 1620 1280 1770 1280 {lab=hold2}
N 1770 1280 1920 1280 {lab=hold2}
C {lab_pin.sym} 1770 1280 0 1 {name=l49 lab=hold2}
C {lab_pin.sym} 1920 1150 0 0 {name=l50 lab=late}
C {lab_pin.sym} 2180 1410 0 0 {name=l51 lab=late}
T {strobe end} 2560 1060 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 2580 1200 0 0 {name=l52 lab=strobe_n}
N 2580 1260 2580 1280 {lab=slow}
N 2580 1280 2580 1340 {lab=slow}
N 2580 1400 2580 1440 {lab=vss}
N 2720 1150 2720 1120 {lab=vdd}
N 2720 1410 2720 1440 {lab=vss}
N 2680 1150 2680 1280 {lab=slow}
N 2680 1280 2680 1410 {lab=slow}
N 2720 1180 2720 1280 {lab=late}
N 2720 1280 2720 1380 {lab=late}
N 2580 1280 2680 1280 {lab=slow}
C {lab_pin.sym} 2580 1280 0 0 {name=l53 lab=slow}
N 2720 1280 2820 1280 {lab=late}
C {lab_pin.sym} 2820 1280 0 1 {name=l54 lab=late}
T {wire loads} 0 1620 0 0 0.25 0.25 {layer=4}
C {lab_pin.sym} 40 1940 0 0 {name=l55 lab=skip}
C {lab_pin.sym} 170 1940 0 0 {name=l56 lab=fire}
C {lab_pin.sym} 300 1940 0 0 {name=l57 lab=skip_fb}
C {lab_pin.sym} 430 1940 0 0 {name=l58 lab=start_n}
C {lab_pin.sym} 560 1940 0 0 {name=l59 lab=start_stack1}
C {lab_pin.sym} 690 1940 0 0 {name=l60 lab=start_stack2}
C {lab_pin.sym} 820 1940 0 0 {name=l61 lab=start}
C {lab_pin.sym} 950 1940 0 0 {name=l62 lab=set_n}
C {lab_pin.sym} 1080 1940 0 0 {name=l63 lab=ref_n}
C {lab_pin.sym} 1210 1940 0 0 {name=l64 lab=delayed}
C {lab_pin.sym} 1340 1940 0 0 {name=l65 lab=width0}
C {lab_pin.sym} 1470 1940 0 0 {name=l66 lab=width1}
C {lab_pin.sym} 1600 1940 0 0 {name=l67 lab=release_n}
C {lab_pin.sym} 1730 1940 0 0 {name=l68 lab=reset}
C {lab_pin.sym} 1860 1940 0 0 {name=l69 lab=reset_stack}
C {lab_pin.sym} 1990 1940 0 0 {name=l70 lab=pulse_stack}
C {lab_pin.sym} 2120 1940 0 0 {name=l71 lab=strobe_n}
C {lab_pin.sym} 2250 1940 0 0 {name=l72 lab=release_stack}
C {lab_pin.sym} 2380 1940 0 0 {name=l73 lab=hold_stack}
C {lab_pin.sym} 2510 1940 0 0 {name=l74 lab=slow}
C {lab_pin.sym} 2640 1940 0 0 {name=l75 lab=late}
C {lab_pin.sym} 2770 1940 0 0 {name=l76 lab=hold1}
C {lab_pin.sym} 2900 1940 0 0 {name=l77 lab=hold2}
N -60 0 360 0 {lab=vdd}
N 360 0 590 0 {lab=vdd}
N 590 0 1100 0 {lab=vdd}
N 1100 0 1600 0 {lab=vdd}
N 1600 0 1780 0 {lab=vdd}
N 1780 0 1960 0 {lab=vdd}
N 1960 0 2180 0 {lab=vdd}
N 2180 0 2500 0 {lab=vdd}
N 2500 0 2760 0 {lab=vdd}
N 2760 0 2800 0 {lab=vdd}
N -60 320 360 320 {lab=vss}
N 360 320 590 320 {lab=vss}
N 590 320 1100 320 {lab=vss}
N 1100 320 1600 320 {lab=vss}
N 1600 320 1780 320 {lab=vss}
N 1780 320 1960 320 {lab=vss}
N 1960 320 2180 320 {lab=vss}
N 2180 320 2500 320 {lab=vss}
N 2500 320 2760 320 {lab=vss}
N 2760 320 2800 320 {lab=vss}
N -60 560 100 560 {lab=vdd}
N 100 560 400 560 {lab=vdd}
N 400 560 780 560 {lab=vdd}
N 780 560 1520 560 {lab=vdd}
N 1520 560 1940 560 {lab=vdd}
N -60 880 100 880 {lab=vss}
N 100 880 400 880 {lab=vss}
N 400 880 780 880 {lab=vss}
N 780 880 1520 880 {lab=vss}
N 1520 880 1940 880 {lab=vss}
C {lab_pin.sym} -60 560 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -60 880 0 0 {name=l79 lab=vss}
N -60 1120 100 1120 {lab=vdd}
N 100 1120 580 1120 {lab=vdd}
N 580 1120 840 1120 {lab=vdd}
N 840 1120 1260 1120 {lab=vdd}
N 1260 1120 1620 1120 {lab=vdd}
N 1620 1120 1960 1120 {lab=vdd}
N 1960 1120 2220 1120 {lab=vdd}
N 2220 1120 2580 1120 {lab=vdd}
N 2580 1120 2720 1120 {lab=vdd}
N 2720 1120 2760 1120 {lab=vdd}
N -60 1440 100 1440 {lab=vss}
N 100 1440 580 1440 {lab=vss}
N 580 1440 840 1440 {lab=vss}
N 840 1440 1260 1440 {lab=vss}
N 1260 1440 1620 1440 {lab=vss}
N 1620 1440 1960 1440 {lab=vss}
N 1960 1440 2220 1440 {lab=vss}
N 2220 1440 2580 1440 {lab=vss}
N 2580 1440 2720 1440 {lab=vss}
N 2720 1440 2760 1440 {lab=vss}
C {lab_pin.sym} -60 1120 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} -60 1440 0 0 {name=l81 lab=vss}
N -60 2000 40 2000 {lab=vss}
N 40 2000 170 2000 {lab=vss}
N 170 2000 300 2000 {lab=vss}
N 300 2000 430 2000 {lab=vss}
N 430 2000 560 2000 {lab=vss}
N 560 2000 690 2000 {lab=vss}
N 690 2000 820 2000 {lab=vss}
N 820 2000 950 2000 {lab=vss}
N 950 2000 1080 2000 {lab=vss}
N 1080 2000 1210 2000 {lab=vss}
N 1210 2000 1340 2000 {lab=vss}
N 1340 2000 1470 2000 {lab=vss}
N 1470 2000 1600 2000 {lab=vss}
N 1600 2000 1730 2000 {lab=vss}
N 1730 2000 1860 2000 {lab=vss}
N 1860 2000 1990 2000 {lab=vss}
N 1990 2000 2120 2000 {lab=vss}
N 2120 2000 2250 2000 {lab=vss}
N 2250 2000 2380 2000 {lab=vss}
N 2380 2000 2510 2000 {lab=vss}
N 2510 2000 2640 2000 {lab=vss}
N 2640 2000 2770 2000 {lab=vss}
N 2770 2000 2900 2000 {lab=vss}
C {lab_pin.sym} -60 2000 0 0 {name=l82 lab=vss}
C {asap7/nfet_lvt.sym} 2160 850 0 0 {name=N51 l=21n nfin=112 why="fanout 2 into N53; N25 and N51 delay the release behind the tap of the release strobe"}
C {asap7/pfet_lvt.sym} 2160 590 2 1 {name=N52 l=21n nfin=112 why="as N51"}
C {asap7/nfet_lvt.sym} 2400 850 0 0 {name=N53 l=21n nfin=98 why="fanout 2.7 into the reset gate"}
C {asap7/pfet_lvt.sym} 2400 590 2 1 {name=N54 l=21n nfin=98 why="as N53"}
C {asap7/wire_load.sym} 3030 1970 0 0 {name=Cw_delayed_n}
C {asap7/wire_load.sym} 3160 1970 0 0 {name=Cw_delayed_b}
N 1940 620 1940 720 {lab=delayed_n}
N 1940 720 1940 820 {lab=delayed_n}
N 1940 720 2040 720 {lab=delayed_n}
N 2040 720 2140 720 {lab=delayed_n}
C {lab_pin.sym} 2040 720 0 1 {name=l36 lab=delayed_n}
N 2180 590 2180 560 {lab=vdd}
N 2180 850 2180 880 {lab=vss}
N 2140 590 2140 720 {lab=delayed_n}
N 2140 720 2140 850 {lab=delayed_n}
N 2180 620 2180 720 {lab=delayed_b}
N 2180 720 2180 820 {lab=delayed_b}
N 2180 720 2280 720 {lab=delayed_b}
N 2280 720 2380 720 {lab=delayed_b}
C {lab_pin.sym} 2280 720 0 1 {name=l83 lab=delayed_b}
N 2420 590 2420 560 {lab=vdd}
N 2420 850 2420 880 {lab=vss}
N 2380 590 2380 720 {lab=delayed_b}
N 2380 720 2380 850 {lab=delayed_b}
N 2420 620 2420 720 {lab=release_n}
N 2420 720 2420 820 {lab=release_n}
N 2420 720 2520 720 {lab=release_n}
N 2520 720 2620 720 {lab=release_n}
C {lab_pin.sym} 2520 720 0 1 {name=l84 lab=release_n}
N 1940 560 2180 560 {lab=vdd}
N 2180 560 2420 560 {lab=vdd}
N 2420 560 2660 560 {lab=vdd}
N 2660 560 2920 560 {lab=vdd}
N 2920 560 2960 560 {lab=vdd}
N 1940 880 2180 880 {lab=vss}
N 2180 880 2420 880 {lab=vss}
N 2420 880 2660 880 {lab=vss}
N 2660 880 2920 880 {lab=vss}
N 2920 880 2960 880 {lab=vss}
C {lab_pin.sym} 3030 1940 0 0 {name=l85 lab=delayed_n}
C {lab_pin.sym} 3160 1940 0 0 {name=l86 lab=delayed_b}
N 2900 2000 3030 2000 {lab=vss}
N 3030 2000 3160 2000 {lab=vss}
N 3160 2000 3200 2000 {lab=vss}
