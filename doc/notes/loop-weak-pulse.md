# Loop: pulse width code 01 leaves the phase partly uncorrected

## What was seen

In the transistor loop at tt (run a1_tt, schematic, width code 01) the tracker settled at fine 564, 78 LSB (0.56%) below the searched free-running code 642, and the lock flag rose. The output phase, read half a reference period after each edge, never settled: it repeated 61, 114, 137 and 175 degrees over each gating period, so the tank lost about 40 degrees a cycle between pulses and each pulse took back only part of it.

## Cause

The architecture relies on a pulse that collapses node A almost completely, so that the crossing after release is set by the release alone and the skipped cycle reads the free-running error. With width code 01 the switches leave much of V_A, the pulse shifts the phase by only part of the error, and the skipped-cycle sampler then reads the sum of a static phase error and one period of drift. Its zero lies far from zero detuning, where the tracker settles.

## Fix

The logic now drives width code 10 by default, the one code that collapses V_A to about 1% in the injection bench. The loop bench drives the same code in its search deck.
