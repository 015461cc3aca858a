# Oscillator: operating point fails with the bias off

This note dates from the first oscillator core. The resistor-fed core described in "Oscillator core" has the same floating tank with osc_en low, since its supply switch then opens and the rails lose their feed, so the testbenches still start from uic.

## What was seen

Once the inj_switch draft (two 110-fin NMOS across node A) was added to the tank load, a development deck at ss that starts with osc_en low stopped at time zero: gmin stepping, source stepping and the transient operating point all failed. Without inj_switch, or with osc_en high from the start, the same deck converged.

## Cause

With the bias off the gm_cell rails fall to about 0.15 V, so nothing holds the DC level of node A except leakage. At 125 C the off switch leaks between a_p and a_n and into the substrate, and the solver cannot find a consistent level for the floating tank and bank plates.

## Fix

The tuning testbench starts its transient with uic: every node begins at 0 V except the asymmetric initial condition on node A, and the bias starts from its zero-current state when osc_en rises, which also exercises the start-up circuit in every run. The circuit itself is unchanged; a deck that needs an operating point with osc_en low should set one with .nodeset on the tank nodes or start from uic as well.
