# Loop: free-running frequency drifting after start-up

## What was seen

In the transistor loop at tt (run a2_tt, schematic) the tracker finished its acquisition near fine 628 and then raised the code by 1 LSB at every decision to the end of the run, 20 cycles later, with the tank's crossing 3.5 to 3.9 ps after the release in every skipped cycle. The steady window held no lowering decision. A free run of the search deck at band 16 and fine 606 (run drift_tt) showed why: the tank ran at 3.9907 GHz over 5 to 9 ns, 3.9868 GHz at 33 ns and 3.9847 GHz at 97 ns, 0.15% slower over 100 ns, two thirds of it in the first 30 ns.

## Cause

A slow mode of the oscillator core or its bias is still settling after the start kick. At 1 LSB (0.0072% of f) a decision every four cycles the tracker follows at most 0.03% in 70 ns, less than the 0.05% the tank drifts from 30 to 100 ns, so it lags and all its decisions have one sign.

## Fix

The tracking step is now the largest number of LSB within the 0.02% of f allowed for the tracker's dither (2 LSB at tt on these cells), which doubles the rate the tracker can follow. The drift itself belongs to the oscillator. Because the tank slows after its start, the lock point lies above the code the search finds in the first 10 ns, and the bench presets the fine code below it.

The frozen core (cells of commit 3decfe9) drifts more. At ss a free run of the search deck (run driftf_ss, band 7, fine 567) fell from 4.096 GHz at 1 ns through 3.999 GHz at 5 ns and 3.971 GHz at 9 ns to 3.941 GHz at 33 ns, about 4% with a time constant near 10 ns; the bench therefore waits eight reference cycles at ss before the first pulse. At tt (run g_tt) the code the tracker had to hold rose from 451 at cycle 10 to 471 at cycle 41, 0.28% of f in 125 ns, faster than the doubled tracking step follows, and lock_cycles came out at 24. The loop meets its limits only once the oscillator settles within a few nanoseconds of its start, or once the bench waits as long as the product does before injection, which costs about 25 CPU seconds a nanosecond of wait at tt.

The frozen core's fast drift came from the bank plates of the off bits (see "Loop: off bank plates starting at vss slow the tank while it locks"). With the plates parked by resistors, the lock point lies below the searched code, and the bench presets above it and waits one settle cycle at every corner.
