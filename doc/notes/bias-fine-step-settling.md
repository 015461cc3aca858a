# Bias: fine steps settle in 1 to 2 ns with the servo feed

## What was seen

After a fine step from 0 to 1023 the frequency came within 0.02% of its final value 2.4 ns later at tt 25 C, 3.0 ns at ss 125 C, 3.8 ns at ss -40 C and 1.4 ns at ff -40 C (commit eb14e74). The tuning testbench allows about 0.3 ns plus one cycle and the loop testbench 1 ns. Steps of 1 LSB settled within 0.04 to 0.21 ns, steps of 32 LSB within 0.11 to 0.91 ns (quick decks with the tuning testbench's loads, schematic, pre-layout, run folder /work/runs/bias2/base).

## Cause

The amplifier ran on a 20 uA tail and a 20 uA second stage with 100 fF of Miller compensation, so its unity-gain frequency was a few hundred MHz and the pass device's gate moved slowly.

## Fix

Partly fixed. The tail went to 40 uA, the second stage to 80 uA and the Miller capacitor to 35 fF. The step from 0 to 1023 now settles in 1.7 ns at tt, 2.2 ns at ss 125 C, 1.4 ns at ss -40 C and 0.8 ns at ff -40 C (run folder /work/runs/bias2/d3). A Miller capacitor of 25 fF (run folder /work/runs/bias2/d2) gave the same figures within 0.3 ns, so the remaining time is not set by the compensation capacitor alone. The target of 0.5 ns was not reached, and the next candidate is the x node (200 fF, C1) and the loop's phase margin, which has not been measured with an AC run.
