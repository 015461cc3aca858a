# Bias: rails settle slowly after osc_en

## What was seen

With the servo feed, the rails reach 90% of their final voltage about 3 ns after osc_en rises at tt and 4 ns at ss, -40 C, and come within 5 mV of it after about 6 ns (tt) and 10 ns (ss, -40 C). The resistor feed charged them in about 0.2 ns (quick decks, band 0 fine 1023 at ss, -40 C and band 14 fine 512 at tt, schematic, pre-layout, commit 0de8ad4, run folder /work/runs/bias/final/step2). Measured on the frequency (fine 511, band near 4 GHz), f was not within 0.02% of its final value 10 ns after osc_en at tt 25 C, ss 125 C and ss -40 C, and took 6.7 ns at ff -40 C (commit eb14e74, run folder /work/runs/bias2/base).

## Cause

Three loops start in turn: the Vgs/R reference, the reference level (R2 with 100 fF to vdd and the input stack's gates), and the two-stage amplifier, whose Miller capacitor is slewed by a 20 uA tail. The start-up pull-up of 1 MOhm delayed the reference by about 1 ns, and the reference level's time constant was about 1.2 ns, while 0.02% of f needs about 8 time constants.

## Fix

Partly fixed. The reference current went up four times (R1 and R4 7.5 kOhm, R2 2.875 kOhm, every device of the reference four times wider, so the current density and the reference drop stay as they were), C2 went to 25 fF, the start-up pull-up to 50 kOhm and the amplifier's currents up as in "Bias: fine steps settle in 1 to 2 ns with the servo feed". f is now within 0.02% 3.5 ns after osc_en at tt 25 C, 4.1 ns at ss 125 C and 3.2 ns at ff -40 C. At ss -40 C it is not within 0.02% after 5 ns, because the amplifier's gate node overshoots while the reference is still starting (run folder /work/runs/bias2/d3). Removing the 100 fF on the reference level with the old currents settled it sooner but made the rail overshoot by 30 mV at tt, and was withdrawn. Testbenches that measure soon after osc_en must still wait about 6 ns.
