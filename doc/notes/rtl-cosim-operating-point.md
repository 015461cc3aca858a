# Logic co-simulation: every output reads 1 at the operating point

## What was seen

In the smoke deck the fourth falling edge of gate was measured at 66 ns instead of 82 ns. The operating point listing showed every logic output (osc_en, inj_en, gate, the band and fine codes, locked, div_sync) at 0.7 V.

## Cause

d_cosim starts each output at 0 and the simulation only sends values after the first time step. The wrapper drives its outputs inverted for the kit inverters, so the starting 0 appears as 1 at every analog node. The logic's reset values arrive 10.3 ps into the transient, and that extra falling edge of gate was counted.

## Fix

The smoke deck measures the gate falls after 20 ns and reports the arrival of the first values (first_values). A loop deck that includes the logic sees osc_en, inj_en and gate high and both codes at all ones at its operating point and for about 10 ps after it. Such a deck must hold its analog blocks with their own supply or enable ramp, or tolerate that start.

The loop bench now starts from the operating point. Its wrapper drives each bit that is low at reset true, into a bridge that inverts, so every pin holds its reset level from the operating point on (see "Loop deck: operating point at full supply").
