# Bias: reference follows vdd at ss, -40 C

## What was seen

With the reference device at 4 fins (about 2.5 uA a fin) the pushing at ss, -40 C, band 6 was 0.23% a millivolt, as large as the resistor feed, while tt and ss, 125 C stayed below 0.03% (quick decks on draft cells before commit 7035711, schematic, pre-layout, run folder /work/runs/bias/push1).

## Cause

The drain of the reference device sat at 0.605 V, so the two-device PMOS stack that feeds it had 60 mV and ran in triode. The follower then had no drain headroom either (0.32 V on its drain, 0.315 V on its source), and the reference level was set by the follower's triode conduction, which follows vdd.

## Fix

The follower's drain moved from a PMOS diode to the drop resistor R2, 0.12 V below vdd, so it keeps at least 0.22 V. The reference device went to a stack of two 8-fin devices (about 1.2 uA a fin), which leaves the PMOS stack 0.13 V at ss, -40 C. A degenerated NMOS that set the feed current from the reference node was tried first and withdrawn: its positive loop gain exceeded one, and the loop latched with the reference node near 0.5 V.
