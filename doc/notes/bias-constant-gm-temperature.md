# Bias: a constant-gm current would move the band plan with temperature

## What was seen

With an ideal current feeding the tied rails (tt, band 14, fine 0, quick decks with the tuning testbench's loads, schematic, pre-layout, run folder /work/runs/bias/char), the frequency followed the rail current with an exponent of about 0.76 (3.58 GHz at 1.1 mA, 4.30 GHz at 1.4 mA, 25 C). At a fixed current it rose with temperature by 5.5% (1.1 mA) and 3.0% (1.4 mA) from -40 to 125 C.

## Cause

A constant-gm core in weak inversion gives a current proportional to absolute temperature, 71% higher at 125 C than at -40 C. With the exponent above, band 0 at ss, -40 C and band 63 at ff, 125 C would both move about 20% towards the band targets, more than the plan's margins before mismatch.

## Fix

bias_cgm holds a Vgs/R reference instead. Its reference device runs near 1.2 uA a fin, close enough to the point where Vgs does not move with temperature that the reference drop falls only from 119 mV at -40 C to 103 mV at 125 C (tt). The cell keeps its name and ports.
