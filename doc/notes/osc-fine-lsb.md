# Oscillator: fine LSB too coarse at low codes

## What was seen

With 100 uA per rail at full scale, the fine DAC spanned 15% of f in band 18 at tt, but the step from fine 64 to 65 moved f by 0.024%, above the 0.02% LSB limit. The step at fine 1022 to 1023 was only 0.006%. At fine 0 to 2 the frequency also settled slowly after a code change.

## Cause

Frequency follows the rail current with a falling exponent (the gm cells move from weak towards moderate inversion and the rail sources lose headroom), so one LSB of current is a larger share of f at low codes. At fine 0 to 2 the DAC's PMOS diode carried almost no current, and its node (about 26 fF of gate) settled with a time constant near 1.5 ns.

## Fix

The rail devices of the code mirror went from 100 to 60 fins, which gave a span of 9.8% of f and an LSB of 0.016% at fine 0 falling to 0.004% at fine 1023 (band 18, tt, pre-layout). A 64-cell current source that is always on keeps about 20 uA in the diode, so its node settles in tens of picoseconds at every code. After the neg_res change described in "Oscillator: weak start in the bottom band at ss" the larger swing narrowed the span, and the rail devices went to 66 fins: the LSB is now 0.014% at fine 0 and 0.004% at fine 1023, and the span 9.3% of f (band 17, tt, pre-layout), about twice the largest band step.
