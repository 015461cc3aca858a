# Oscillator: fine LSB too coarse at low codes

The first three sections are history of the first oscillator core (PMOS current mirrors into the rails); their figures do not hold for the committed cells. The last section is about the resistor-fed core described in "Oscillator core".

## What was seen

With 100 uA per rail at full scale, the fine DAC spanned 15% of f in band 18 at tt, but the step from fine 64 to 65 moved f by 0.024%, above the 0.02% LSB limit. The step at fine 1022 to 1023 was only 0.006%. At fine 0 to 2 the frequency also settled slowly after a code change.

## Cause

Frequency follows the rail current with a falling exponent (the gm cells move from weak towards moderate inversion and the rail sources lose headroom), so one LSB of current is a larger share of f at low codes. At fine 0 to 2 the DAC's PMOS diode carried almost no current, and its node (about 26 fF of gate) settled with a time constant near 1.5 ns.

## Fix

The rail devices of the code mirror went from 100 to 60 fins, which gave a span of 9.8% of f and an LSB of 0.016% at fine 0 falling to 0.004% at fine 1023 (band 18, tt, pre-layout). A 64-cell current source that is always on keeps about 20 uA in the diode, so its node settles in tens of picoseconds at every code. After the neg_res change described in "Oscillator: weak start in the bottom band at ss" the larger swing narrowed the span, and the rail devices went to 66 fins: the LSB is now 0.014% at fine 0 and 0.004% at fine 1023, and the span 9.3% of f (band 17, tt, pre-layout), about twice the largest band step.

## The same limit in the resistor-fed core

With a full-scale DAC resistance of 0.727 kOhm per rail, the first 64 codes at ff, -40 C, band 40 moved f by 1.51%, or 0.024% a code, and the fine span there was 17%. The fine span is widest at ff, -40 C, and the DAC's conductance steps are equal, so the first codes there carry the largest share of f. The full-scale resistance went to 0.91 kOhm, with the switches rescaled to stay at 5% of their bits: the LSB at fine 0 is now 0.019% at ff, -40 C (band 40) and 0.0176% at tt, 25 C (band 12), and the least fine span is 11.9% at ss, 125 C (quick decks and the tuning testbench, schematic, pre-layout, run folders /work/runs/osc/wip/f1, /work/runs/osc/wip/lsb and /work/runs/osc/bench).

