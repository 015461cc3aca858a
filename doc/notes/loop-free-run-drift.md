# Loop: free-running frequency drifting after start-up

## What was seen

In the transistor loop at tt (run a2_tt, schematic) the tracker finished its acquisition near fine 628 and then raised the code by 1 LSB at every decision to the end of the run, 20 cycles later, with the tank's crossing 3.5 to 3.9 ps after the release in every skipped cycle. The steady window held no lowering decision. A free run of the search deck at band 16 and fine 606 (run drift_tt) showed why: the tank ran at 3.9907 GHz over 5 to 9 ns, 3.9868 GHz at 33 ns and 3.9847 GHz at 97 ns, 0.15% slower over 100 ns, two thirds of it in the first 30 ns.

## Cause

A slow mode of the oscillator core or its bias is still settling after the start kick. At 1 LSB (0.0072% of f) a decision every four cycles the tracker follows at most 0.03% in 70 ns, less than the 0.05% the tank drifts from 30 to 100 ns, so it lags and all its decisions have one sign.

## Fix

The tracking step is now the largest number of LSB within the 0.02% of f allowed for the tracker's dither (2 LSB at tt on these cells), which doubles the rate the tracker can follow. The drift itself belongs to the oscillator. Because the tank slows after its start, the lock point lies above the code the search finds in the first 10 ns, and the bench presets the fine code below it.
