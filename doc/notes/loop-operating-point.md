# Loop deck: no operating point, then a stalled time step at the first reference edge

## What was seen

The whole transistor deck (dorilo_ilcm with the logic co-simulated) found no operating point at full supply: gmin and source stepping both failed and every node ended as NaN. Started from a ramped supply instead, the transient then stopped at the first reference edge (1.05 ns) with "timestep too small", whatever the integration method or reltol. The same blocks without the logic hookup, or pulse_gen alone, ran.

## Cause

The divider's dynamic nodes leave the DC problem without a unique solution, as the divider notes record. The stall came from the charge tolerance: with the default chgtol of 1e-14 C, the nodes of a few femtofarads inside pulse_gen could not meet the local error test when the reference edge arrived.

## Fix

The loop deck ramps both supplies from zero over 100 ps, so the operating point is the trivial one, and runs with `.options chgtol=1e-16`. The deck then runs through every edge. The acquire run takes about 25% more time points.

The ramp was withdrawn once the rails came from the regulator, whose settling it would have waited for in every run. The loop decks now start from the operating point at full supply with a shunt of 100 MOhm on every node (see "Loop deck: operating point at full supply"). The charge tolerance stays at 1e-16.
