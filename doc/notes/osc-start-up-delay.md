# Oscillator: late start after osc_en

This note is history of the first oscillator core (beta-multiplier bias and PMOS current mirrors into the rails), which the resistor-fed core described in "Oscillator core" replaced. Its figures do not hold for the committed cells.

## What was seen

With 500 fF of decoupling on each gm_cell rail, the tank began to grow 1.7 ns after osc_en rose and reached full amplitude only 3.2 ns after it (tt, band 17, fine 512), which is too late for a start within about 2 ns.

## Cause

The rails charge from the DAC's PMOS sources, about 0.25 mA each, so a rail with about 0.8 pF on it needs about 2 ns to reach its working level near 0.64 V. The tank has no gm until the rail passes about 0.5 V.

## Fix

The rail capacitor in gm_cell is 100 fF. Oscillation then showed 1.3 ns after osc_en rose and reached full amplitude about 2 ns after it. With the stronger bias described in "Oscillator: slow settling after a fine-code step" it now shows about 0.8 ns after osc_en and is at full amplitude about 1.3 ns after it (tt, band 17, fine 597, pre-layout).
