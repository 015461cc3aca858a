# Oscillator: gyrator common mode latched

## What was seen

In the first development deck (tt, rails fed by ideal 110 uA sources, gm_cell common-mode inverters at 3 fins against 10-fin main inverters) the tank never oscillated. Node A settled at 0.37 V and node B at 0.10 V on both sides, with no differential signal.

## Cause

Both transconductors are inverting for the common mode. The cross wiring of gm2 makes the differential loop negative, which gives the resonance, but the common-mode loop through gm1 and gm2 stays positive. Its gain is (g_main / g_cm)^2, where g_cm is the common-mode conductance of the self-connected and cross-connected inverters on each output. With 3-fin inverters g_cm was 0.6 of the main gm, so the loop gain was about 2.8 and the common mode latched to one rail.

## Fix

The four common-mode inverters of gm_cell are 8 fins each, so g_cm is 1.6 times the main gm and the common-mode loop gain is about 0.4. Self-connected and cross-connected inverters are kept equal so their differential conductance cancels. The tank then oscillated with both common modes near half the rail (0.30 V).

The resistor-fed core keeps the ratio, with 45-fin common-mode inverters against 56-fin main inverters.
