# Oscillator: slow frequency drift after a bank bit turns off

## What was seen

In the loop's search deck at ss (0.665 V, 125 C), band 7, fine 567, the free-running frequency fell from 4.097 GHz 1 ns after the start to 3.941 GHz at 33 ns, about 4%, with a time constant near 10 ns. The same core started from uic in a deck with the tuning testbench's loads held 3.9260 to 3.9267 GHz from 2 to 33 ns. A band change inside one run (band 15 to band 7 at 10 ns, bit 3 turning off) left f 0.44% above its settled value 0.5 ns after the change, 0.29% at 2 ns, 0.2% at 4 ns and 0.1% at 15 ns. The opposite change (bit 3 turning on) settled within one window of four cycles (schematic, pre-layout, run folders /work/runs/osc/loopdrift and /work/runs/osc/wip/drift).

## Cause

The plates between a unit capacitor and its switches (xp and xn in cap_bank) have no DC path while the bit is off, apart from leakage and the rectification of the off switches. A plate that starts at vss, as it does in an operating point with the supply ramped from zero, or as it is left by the holders when its bit turns off, swings below vss with the tank, and the off switches then conduct for part of each cycle. The plate climbs towards its settled level (about 0.17 V mean at ss, 125 C) with a time constant near 10 ns, and the bank's off-state capacitance, and with it f, moves until it gets there. With the loop deck's plates started at 0.17 V by an initial condition, the frequency held 3.926 to 3.930 GHz from 1 ns.

## Status

Not fixed in the cells. The re-band budget asks for at most 0.25% error 0.5 ns after a band change, so this matters once band and fine move together while locked. We tried a resistor across each unit capacitor (plate to tank node, 2 ns divided by the unit's capacitance, from 645 kOhm for 3.1 fF to 20 kOhm for 99 fF), which puts an off plate at the tank's common mode and carries almost no signal current while its bit is off. In the same band change f was then 0.11% high 0.5 ns after the change, 0.04% at 1 ns and 0.01% at 2 ns, and band 7 settled 0.03% lower than without the resistors. The resistors load the tank while their bits are on: band 63 at ss, -40 C kept 0.156 V single-ended swing against 0.163 V without them (schematic, pre-layout, run folder /work/runs/osc/wip/drift_rx). Testbenches that start from an operating point with the supply ramped should start from uic, or set the off plates near 0.2 V, until the cells change.
