# Oscillator: rail current under mismatch

## What was seen

With a 10 mV sigma threshold offset on every transistor, the out_buffer testbench found seeds in which the oscillator did not run at its nominal code. We repeated this in a development deck at tt, band 17, fine 512 (six seeds, one offset per device line of each cell, pre-layout). Three seeds ran near 4.1 to 4.5 GHz with 0.68 to 1.65 mA, and three ran near 2 GHz with 0.29 to 0.47 mA and rails near 0.5 V. All six oscillated, but the low-current seeds ran at half the nominal frequency, which the band search cannot pull back to 4.5 GHz.

## Cause

Every current that reaches the rails passes through weak-inversion stages: the beta multiplier (about 46 mV across its resistor), the NMOS cells of the fine DAC, and the PMOS mirrors that feed the rails. In weak inversion a 10 mV offset moves a mirrored current by about 30%, whatever the device size, so the rail current spreads by tens of percent. The rail devices must stay in weak inversion to keep 80 mV or less across them.

## Status

Not fixed. Larger fin counts do not help under this mismatch model. The candidates are repeated instances in the bias and mirror devices (the spread falls with the square root of the count), resistor degeneration of the NMOS current cells, and a larger ratio in the beta multiplier. The MOS budget leaves about 58 devices for this.
