# Bias: the start-up bench stops on the supply ramp and after the breakpoint window

## Seen
With the regulated feed's bias_cgm and rail_reg (commit c299a07, schematic, pre-layout), the start-up bench stopped with "timestep too small" in three places:
- the supply ramp at tt 25 C, at 390.28 ns (vdd at 0.27 V), under gear with steps up to 1 ns;
- the late case at tt 25 and -40 C, 5.07 and 5.18 ns after the osc_en edge, just after the 5 ns window of 20 ps breakpoints;
- the late case at ff -40 C, 4.4 ns after the edge, inside the window, under gear.

The logs named xenable.n_m0_d, which is only the first node of a matrix that holds a NaN (see "Bias: start-up testbench stops at the enable edge with the new bias_cgm").

## Cause
As before, a long step while the bias core regenerates leaves a NaN that every retry keeps. The new core and the regulator take 6 to 12 ns to start after the edge, longer than the window, and on the supply ramp they start near 0.27 V, where no breakpoint bounds the step. At ff -40 C gear stopped even with 20 ps steps. The stop times did not move with rshunt, gmin, reltol or maxord, so the step history alone decides.

## Fix
- Steps of at most 0.2 ns over the whole run; the ramp case then runs through (11 CPU seconds against 3 for one case).
- 30 ns of 20 ps breakpoints after the edge instead of 5 ns.
- Trap instead of gear: the ff -40 C late case ran through, and the bias current held within 1% over the final 200 ns in every case, so the ringing that once ruled trap out did not come back.

With these the bench ran at tt, ss and ff, -40 and 125 C and the corner's temperature (commit f1172c1).
