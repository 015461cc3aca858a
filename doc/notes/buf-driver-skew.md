# out_buffer: duty offset from driver skew

## What we saw
The first cut of out_buffer had equal NMOS and PMOS fin counts in every stage after the input inverters. With the tank stand-in and no mismatch, its duty cycle sat at 49.1% at tt and 48.7% at ss (buffer bench deck, 4.5 GHz, 100 mV single-ended swing, schematic, pre-layout). The two input inverters were balanced, so the offset came from later stages.

## Cause
At equal fins the NMOS is the stronger device in every corner (the trip point of a one-to-one inverter is 337 mV at tt against a 350 mV midpoint). Each stage therefore falls faster than it rises, and the output stage, which drives about 4 fF, adds the largest part. A second, smaller effect made the duty depend on the tank swing: at ss with 48 mV single-ended the input inverters no longer reach the rails, so the blend and the inn-path inverter see their trip points against a partial swing.

## Fix
We added PMOS fins stage by stage and swept the fin counts against tt, ss and ff at the tank's own swing. The chosen sizes (3:2 in the inn-path inverter, the blend and the pre-driver, 6:4 in the output stage) give 50.03% at tt, 50.29% at ss and 49.76% at ff, and stay within 49.7% to 50.4% for swings from 35 to 150 mV (same deck, no mismatch).

These figures are from the cell of commit 557e3ef, before the input stages were rebuilt as three self-biased inverters per tank phase. The fin counts of the inn-path inverter, the blend and the driver carried over unchanged.
