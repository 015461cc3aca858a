# Bias: reference drop spread through its mirrors

## What was seen

In the first servo the reference level was a resistor from vdd carrying a copy of the reference current, passed through a PMOS mirror into a degenerated NMOS diode and out through a degenerated NMOS sink. With 10 seeds of the project's offset writer at tt, band 14, fine 512, the reference drop ranged from 91 to 160 mV against 118 mV, and f from 2.71 to 5.40 GHz against 4.19 GHz (quick decks on draft cells before commit 7035711, schematic, pre-layout, run folder /work/runs/bias/mm1).

## Cause

The PMOS mirror runs near threshold at 0.665 V, where a 10 mV offset moves its copy by about 20%, and neither side has room for source degeneration.

## Fix

The reference current now flows straight from vdd through the drop resistor (R2) into the follower of the Vgs/R loop, so no mirror stands between R1 and the drop. The mirror that remains only feeds the reference device, whose Vgs moves with the logarithm of that current. The offsets of bias_cgm alone then moved f at tt from 3.85 to 4.53 GHz over 10 seeds (draft cells, run folder /work/runs/bias/mm3).
