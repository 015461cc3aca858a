# Loop: tank frequency follows the reference half-period

## What was seen

In the loop deck at tt with injection held off (run a1_tt, free_3, band 16, fine 606, schematic), the free-running tank ran at 3.96 to 3.975 GHz while the reference was high and at 4.01 to 4.02 GHz while it was low, about 1.2% apart, although its codes did not move. The first search of the loop bench took the frequency from rising crossings over a window that did not hold a whole reference period, so it read a different frequency depending on where the window fell.

## Cause

The samplers are clocked from the reference path (strobe_release on sampler_a across node A, strobe_hold on sampler_b across node B), and their input capacitance changes with the state of their clock. The tank therefore sees a load that switches at the reference rate.

## Fix

The bench reads every frequency as the mean over exactly one reference period (the phase from crossings interpolated at both ends of the window), so both halves count equally. The load step itself belongs to the strobes: as a triangle phase modulation of about 8 degrees peak at 250 MHz between pulses it adds a reference sideband. pulse_gen has since made its strobes short (about 100 ps at tt), so a sampler loads the tank only around the release.
