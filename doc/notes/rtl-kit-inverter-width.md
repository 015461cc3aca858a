# Logic co-simulation: kit inverter rejected for its W parameter

## What was seen

After renaming the kit inverter's devices from M to N, ngspice stopped with "unknown parameter (w)" on the first device of INVx1_ASAP7_75t_L.

## Cause

The kit netlist gives each transistor `L`, `W` and `nfin`. The BSIM-CMG model loaded through OSDI has no `W` instance parameter, because the fin count sets the width.

## Fix

The renamed copy of the cell drops `W=...` from the device lines along with the rename. A single inverter into 1 fF then switched in 8.3 ps (falling) and 9.4 ps (rising) and settled within 2 uV of either rail at tt.
