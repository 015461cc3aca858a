# Oscillator: weak start in the bottom band at ss

This note is history of the first oscillator core (beta-multiplier bias and PMOS current mirrors into the rails), which the resistor-fed core described in "Oscillator core" replaced. Its figures do not hold for the committed cells.

## What was seen

At ss (0.665 V, 125 C, RC +20%) with a 3-fin neg_res, band 63 at fine 0 was still growing 12 ns after osc_en (V_A peak 0.09 V and rising), and band 0 settled at only 0.056 V single-ended.

## Cause

The cross-coupled pair had too little excess negative conductance at the slow corner, so the envelope grew with a time constant of several nanoseconds in the band with the most capacitance.

## Fix

neg_res went to 4 fins. At ss band 63 now reaches full amplitude (about 0.09 V single-ended) about 7 ns after osc_en. The larger swing compresses the inverters and draws more average current from the rails, which lowered f by about 6% and pulled the rails below 0.62 V. To restore the rails and the range, the fixed rail devices went from 180/198 to 200/224 fins and the fixed tank capacitors from 14 fF to 12 fF. A 5-fin pair was tried and rejected because it lowered the top band at tt from 6.5 to 5.8 GHz.
