# Oscillator: slow settling after a fine-code step

This note is history of the first oscillator core (beta-multiplier bias and PMOS current mirrors into the rails), which the resistor-fed core described in "Oscillator core" replaced. Its figures do not hold for the committed cells.

## What was seen

In the tuning testbench at tt, band 0, a step of the fine code from 0 to 1023 moved the frequency from 6.47 GHz to 8.37 GHz at once, and it then took about 5 ns to settle at 7.44 GHz. The two halves of the 10-cycle window after the step differed by 0.5%, so the testbench refused the band. Start-up after osc_en was equally slow (about 5 ns to settle within 0.05%).

## Cause

The ten DAC switches turn on together, and the charge they couple through the gate-drain capacitance of the current cells (1023 fins on one line) kicks the ibias_n line up. The whole rail current follows that line. The bias cell ran at 2.5 uA, so the line recovered with the slow time constant of a weak beta multiplier loaded by about 1100 fins of gate.

## Fix

bias_cgm now runs at 25 uA with every device scaled by ten (same current density, R1 down from 18 kOhm to 1.8 kOhm), which keeps the DAC cells' density and the constant-gm behaviour. After the same full-scale step the frequency is within 0.01% of its final value about 1 ns after the step, and start-up settles within 2.5 ns of osc_en. The bias costs 50 uA more.
