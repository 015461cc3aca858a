# Tuning testbench: windows timed from a typical-corner fit

## What was seen

In the CI run of commit 4731227 the tuning testbench gave no figures at three of its twelve conditions. At tt, -40 C the window at fine 0 ran past the fine step in bands 33 to 36, at ss, -40 C band 63 was reported as not oscillating, and at ff, -40 C with the doubled wire load a run stopped with "timestep too small" (see "Tuning testbench: runs stopped by timestep too small"). Each condition took 900 to 1,450 CPU seconds with four workers.

## Cause

Every window, step and stop time came from one fit of the band plan at tt (1/f = 0.147 + 0.00505 band, in ns, moved by 1/RC). At -40 C the bands run slower than that fit, so ten cycles at fine 0 did not fit before the step. Band 63 at ss, -40 C is the slowest case (0.87 GHz against 1.49 GHz from the fit). Started from the old 50 mV kick it begins to grow about 2.3 ns after osc_en and reaches full swing (0.28 V peak differential) about 5 ns after it, so a window placed from the fit saw a tank that was still starting. The cost came from ten-cycle windows, steps of at most 2 ps in every band, a start of 2.5 ns plus eight slow cycles, and the default 1 pA current tolerance, which took about 5.5 Newton iterations a time point.

## Fix

The testbench now measures the two end bands first, timed from the band plan (1.8 to 7.0 GHz at tt, moved by 1/RC) with a 30% margin. Every other band is timed from the two nearest measured bands, with 1/f interpolated linearly in the band code: both banks switch together, so f = gm / C and 1/f follows the switched capacitance. In the cells of commit 4731227 this estimate was within 0.5% for band 17 at tt, -40 C from the end bands alone. The first band starts from a 0.3 V differential kick, and every later band from the swing measured in the band before, so the tank runs near full swing once the rails are up.

Each band is one run with the fine code stepped from 0 to 1023. A phase waits 0.6 ns and two cycles after osc_en, or 0.3 ns and two cycles after the fine step, then measures the last two cycles before its end. The two halves of that window (one cycle each) must agree within 0.02% in frequency and 2% in peak swing, otherwise the band is run once more, timed from the frequency it saw and waiting twice as long in the phase that failed. When the phase was still settling, every later band of that condition waits as long, since a slow condition is slow in every band. A band with less than 50 mV of differential swing or fewer than two rising crossings in a window fails the testbench. Steps are a fiftieth of the period at fine 1023 and at most 4 ps (see "Tuning: a repeated run at ff -40 C leaves the band rows without a sign-off figure"), ngspice runs one at a time, and abstol is 100 pA, which moved no frequency in the fifth digit.

On the cells of commit 4731227 (schematic, pre-layout) every one of the twelve conditions then gave its figures. The cost was 57 to 104 CPU seconds at ss, 123 to 140 at tt and 168 to 269 at ff. On the redesigned core of commit d840438 it was 95 to 113 at ss, 141 to 154 at tt and 206 to 258 at ff, about 33 CPU minutes for all twelve. The ff conditions cost most because 37 to 38 bands reach into 3.0 to 4.5 GHz there, and each band needs its own run with two settled windows.

On commit 797174d (schematic, pre-layout, run folder /work/runs/tuning/r5) every one of the twelve conditions gave its figures with no ngspice abort. An ff condition took about 40,000 time points over 37 to 38 bands, against 64,746 for the same 37 bands at ff, -40 C with the previous windows (commit 437d85d, run folder /work/runs/tuning/base_ff_m40), so about 38% fewer. The CPU seconds on this machine, shared with other runs at a load of 6 to 7 on 8 cores, were 67 to 129 at ss, 115 to 140 at tt and 193 to 244 at ff, 30 CPU minutes for all twelve. At that load a time point cost 5.9 ms at ff, against 4.1 ms in a quieter run. The previous version took 240 to 290 CPU seconds at ff in its sign-off runs, so at the same cost a point an ff condition should now take 150 to 180. Most bands at ff run at the 4 ps step limit, which takes 30 to 65% more points than a fiftieth of the period in the bands below 3.7 GHz at fine 1023.

The shorter windows moved no frequency at ff, -40 C by more than 0.03% against the six-cycle windows, and that difference came from the 4 ps step limit (band 30 gave the same figures with the old windows and the new limit). At 125 C the tank leaves a start tail with a time constant near 0.4 ns (at ss, +0.3% about 0.9 ns after osc_en). With a 0.1% test on one-cycle halves, bands passed with 0.03 to 0.05% of that tail in their figures, so the halves must now agree within 0.02%. The first band that fails the test at ss, 125 C is run again, and every later band there waits twice as long. Starting each band from the swing measured in the band before removed about half of that tail but not all of it.

We also tried visiting several bands in one run, with the fine code alternating between 0 and 1023 and the band changed in between. It saved little, because a band change needs about as long to settle as a fine step, and after a change of five bank bits (band 15 to 16) the frequency was still 0.2% off after 1 ns. That version was withdrawn.
