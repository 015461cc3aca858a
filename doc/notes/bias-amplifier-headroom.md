# Bias: error amplifier in triode

## What was seen

With a four-device stack of 16-fin inputs and a two-device stack of 4-fin PMOS loads, the error amplifier left x 9 to 24 mV away from the reference level at tt, ss, 125 C and ff, 125 C, and its offsets under mismatch spread by up to 44 mV (quick decks on draft cells before commit 7035711, schematic, pre-layout, run folders /work/runs/bias/t9 and /work/runs/bias/mm2).

## Cause

The input stack has only the reference drop plus its own Vgs less the load's Vsg across it, about 0.1 V. With small loads the load Vsg took most of that, the inputs ran in triode and the first stage had almost no gain, so the second stage's offsets and its current set x.

## Fix

The loads went to 64 fins a device and the inputs to 128 fins, both in weak inversion, which leaves the input stack about 0.11 V. The systematic error is now below 0.2 mV except at ss, -40 C with the largest current, where the pass device is close to dropping out.
