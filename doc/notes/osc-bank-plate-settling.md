# Oscillator: slow frequency drift after a bank bit turns off

## What was seen

In the loop's search deck at ss (0.665 V, 125 C), band 7, fine 567, the free-running frequency fell from 4.097 GHz 1 ns after the start to 3.941 GHz at 33 ns, about 4%, with a time constant near 10 ns. The same core started from uic in a deck with the tuning testbench's loads held 3.9260 to 3.9267 GHz from 2 to 33 ns. A band change inside one run (band 15 to band 7 at 10 ns, bit 3 turning off) left f 0.44% above its settled value 0.5 ns after the change, 0.29% at 2 ns, 0.2% at 4 ns and 0.1% at 15 ns. The opposite change (bit 3 turning on) settled within one window of four cycles (schematic, pre-layout, run folders /work/runs/osc/loopdrift and /work/runs/osc/wip/drift).

## Cause

The plates between a unit capacitor and its switches (xp and xn in cap_bank) had no DC path while the bit was off, apart from leakage and the rectification of the off switches. A plate that starts at vss, as it does in an operating point with the supply ramped from zero, or as it is left by the holders when its bit turns off, swings below vss with the tank, and the off switches then conduct for part of each cycle. The plate climbed towards its settled level (about 0.17 V mean at ss, 125 C) with a time constant near 10 ns, and the bank's off-state capacitance, and with it f, moved until it got there.

## Fix

Commit 6434a54 puts a resistor across each unit capacitor (plate to tank node, 2 ns divided by the unit's capacitance, from 645 kOhm for 3.1 fF to 20 kOhm for 99 fF). It parks an off plate at the tank's common mode and carries almost no signal current while its bit is off. In a trial before that commit, f was 0.11% high 0.5 ns after the change from band 15 to 7, and band 63 at ss, -40 C kept 0.156 V single-ended swing against 0.163 V without the resistors (run folder /work/runs/osc/wip/drift_rx).

The re-band deck (benches/reband.sp) runs the core with the tuning testbench's loads at ss, 125 C, fine 567, and changes the band at 8 ns. It measures f over the first full cycle that starts 0.5 ns or more after the change, against eight cycles from 14 ns after it. On commit b0406be (schematic, pre-layout, run folder /work/runs/tuning/reband):

| change | bits | f 0.5 ns after (GHz) | settled (GHz) | error |
|---|---|---|---|---|
| band 8 to 7 | bit 3 off, bits 0 to 2 on | 3.8601 | 3.8512 | +0.23% |
| band 15 to 7 | bit 3 off | 3.8583 | 3.8512 | +0.18% |

Both meet the re-band budget of 0.25%, the adjacent step from band 8 to 7 by a small margin. The trial's 0.11% came from a development deck whose window is not recorded, so the two figures are not directly comparable. Bit 3 is the largest bit that turns off between adjacent bands reaching into 3.0 to 4.5 GHz at ss, 125 C (bands 0 to 14). At ff the output range spans bands 24 to 58, where bits 4 and 5 also turn off. Two copies of the deck with the ff models, 0.735 V, -40 C, the ff scales and fine 512 ran those changes on commit 6b875a2 (schematic, pre-layout, run folder /work/runs/reband_ff). They needed a 2 ps step: at 4 ps ngspice stopped 9 ps into the start with "timestep too small".

| change | bits | f 0.5 ns after (GHz) | settled (GHz) | error |
|---|---|---|---|---|
| band 32 to 31 | bit 5 off, bits 0 to 4 on | 4.2606 | 4.2615 | -0.02% |
| band 48 to 47 | bit 4 off, bits 0 to 3 on | 3.2386 | 3.2388 | -0.01% |

At ff the plates settle within the first window, since the resistors are scaled down with res_scale and the swing is larger. Corners other than ss 125 C and ff -40 C were not run.

The deck now also reads f over four cycles from 3.5 ns after the change, which straddle the next pulse, and benches/reband.py writes and runs its copies at ss, 125 C and ff, -40 C. At ff with 2 ps steps ngspice stopped with "timestep too small" at exactly the stop time of 26 ns, so the stop time was moved off the step grid (26.00037 ns). On commit d790de2 (schematic, pre-layout, run folder /work/runs/inj/reband) f was +0.0009% from its settled value at the next pulse after band 8 to 7 at ss, and -0.0021% and -0.0009% after bands 32 to 31 and 48 to 47 at ff, against 0.05%. The 0.5 ns figures repeat those above (+0.232%, -0.021%, -0.008%).
