# Bias: rails settle slowly after osc_en

## What was seen

With the servo feed, the rails reach 90% of their final voltage about 3 ns after osc_en rises at tt and 4 ns at ss, -40 C, and come within 5 mV of it after about 6 ns (tt) and 10 ns (ss, -40 C). The resistor feed charged them in about 0.2 ns (quick decks, band 0 fine 1023 at ss, -40 C and band 14 fine 512 at tt, schematic, pre-layout, commit 0de8ad4, run folder /work/runs/bias/final/step2).

## Cause

Three loops start in turn: the Vgs/R reference, the reference level (R2 with 100 fF to vdd and the input stack's gates), and the two-stage amplifier, whose Miller capacitor is slewed by a 20 uA tail.

## Fix

Not fixed. Removing the 100 fF on the reference level settled it sooner but made the rail overshoot by 30 mV at tt, and was withdrawn. Testbenches that measure soon after osc_en must wait about 10 ns, or the amplifier needs a faster start.
