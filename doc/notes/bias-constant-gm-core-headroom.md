# Bias: constant-gm core without drain headroom at 125 C

## What was seen

The first draft of the constant-gm core (diode a stack of four 8-fin NMOS, wide side a stack of two 256-fin NMOS, 14 kOhm, PMOS mirror of 2-fin devices over 5 kOhm) left the wide side 34 mV from drain to its resistor at ss 125 C, 52 mV at tt 125 C and 70 mV at ff 125 C (start-up ramp decks with the stand-in rail loads, schematic, pre-layout, run folder /work/runs/bias2/g1/b).

## Cause

The core's current rises with absolute temperature, so at 125 C both the drop across the PMOS degeneration (5 kOhm) and the PMOS diode's Vsg grow, while the drop across the core resistor grows with them. The PMOS line sat at 0.22 V at ss 125 C.

## Fix

The PMOS mirror went to 8 fins over 3 kOhm and the wide side to two 128-fin devices (a W/L ratio of 32 instead of 64). The PMOS line now sits at 0.34 V or more, the wide side keeps at least 0.19 V and the core resistor at least 0.11 V at every corner and temperature (run folder /work/runs/bias2/g1/c).
