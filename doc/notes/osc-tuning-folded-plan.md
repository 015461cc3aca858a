# Tuning: a band plan that folds back stops the bench

## What was seen

In the CI rehearsal of commit 90d621f, the fault on the bank's top capacitors (its bit 5 capacitors at the value of bit 4) raised band_low to 3.236 GHz at ff 125 C, but at tt, -40 and 125 C, the tuning bench stopped with "band 35 extrapolates to no frequency from bands 32 and 31". signoff then counted no pass-to-fail change for the fault, because two of its six runs gave no value.

## Cause

The bench times each band's run from an estimate of its frequency, with 1/f extrapolated from the two nearest measured bands. With the fault, band 32 runs at 3.49 GHz against 2.37 GHz for band 31 at tt -40 C, so the plan folds back there. The pair 31 and 32 extrapolated to a negative 1/f at band 35. A first fix that fell back to the nearest band only when 1/f came out negative still failed at bands 33 and 34 (run folder /work/runs/faultcheck): the same pair put them at 6.6 and 58 GHz, so one window held a single cycle and the other none.

## Fix

A pair of bands extrapolates only if its slope in 1/f lies within 0.5 to 2 times the slope between the end bands, which are always measured first. Otherwise the band is timed from the nearest measured band, moved along the nominal plan, with the widest margin. On the sound design the adjacent pairs of every condition stay within 0.91 to 1.37 of the end bands' slope (runs of commit 797174d), so the rule changes none of its runs. With the fault, the bench then gave its figures at tt, -40 and 125 C, both wire loads (band_low 1.780 and 1.978 GHz; schematic, run folder /work/runs/faultcheck, commit 127a075 with this change).
