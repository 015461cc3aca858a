# Oscillator: rail current under mismatch

## What was seen

With a 10 mV sigma threshold offset on every transistor, the out_buffer testbench found seeds in which the oscillator did not run at its nominal code. We repeated this in a development deck at tt, band 17, fine 512 (six seeds, one offset per device line of each cell, pre-layout). Three seeds ran near 4.1 to 4.5 GHz with 0.68 to 1.65 mA, and three ran near 2 GHz with 0.29 to 0.47 mA and rails near 0.5 V. All six oscillated, but the low-current seeds ran at half the nominal frequency, which the band search cannot pull back to 4.5 GHz.

## Cause

Every current that reaches the rails passes through weak-inversion stages: the beta multiplier (about 46 mV across its resistor), the NMOS cells of the fine DAC, and the PMOS mirrors that feed the rails. In weak inversion a 10 mV offset moves a mirrored current by about 30%, whatever the device size, so the rail current spreads by tens of percent. The rail devices must stay in weak inversion to keep 80 mV or less across them.

## Fix

The first core's bias and mirrors are gone. The rails are fed from vdd through resistors, and the fine DAC switches resistors with PMOS devices that are fully on (see "Oscillator core"), so no device in weak inversion sets a current: a 10 mV offset moves a switch's on-resistance by about 3%, and each switch is at most 5% of its branch. The gm_cell inverters still run in weak inversion, but the rail current no longer depends on them, and their offsets move the rails by under 10 mV.

On the committed cells, with a 10 mV sigma offset on every transistor of the oscillator and its loads, drawn per device per instance path by the project's offset writer, seeds 1 to 10 all oscillated at tt, 25 C, band 14, fine 512 (4.008 to 4.625 GHz against 4.223 GHz without offsets), at ss, -40 C, band 0, fine 1023 (5.304 to 6.152 GHz) and at ff, 125 C, band 63, fine 0 (2.485 to 2.824 GHz). None latched or ran at half frequency (schematic, pre-layout, run folder /work/runs/osc/wip/mm2).
