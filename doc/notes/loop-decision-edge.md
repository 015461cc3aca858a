# Tracker decisions judged against the release strobe

## What was seen

The CI run of commit 4731227 counted 2 of 7 tracker decisions of the wrong sign at tt and 3 of 7 at ff. The check compared the tank's crossing with strobe_release, the edge that clocks sampler_a, and allowed 1 ps either side.

## Cause

The check read the wrong edge. strobe_release leads the pulse's release by about 6.5 ps at tt, and the sampler resolves as if it sampled about 9 ps after its clock, so the sampler's decision point lies about 3 ps after the release. A crossing between the strobe and the release is early against the release, and the sampler calls it early, but the check saw it late against the strobe.

The loop run a2_tt (tt, schematic, width code 10) shows this. Of the 14 skipped cycles, four decisions are wrong against the strobe (crossings 2.9 to 11.4 ps after it). Against the release inferred from the pulse, three of these are right (crossings 3.7 and 0.5 ps before the release, moved down), one falls inside the dead band (1.7 ps), and one is wrong:

| skipped edge | crossing against release (ps) | against strobe (ps) | fine step |
|---|---|---|---|
| 5 | +4.8 | +11.4 | -64 |
| 9 | -3.7 | +2.9 | -16 |
| 13 | -0.5 | +6.0 | -4 |
| 17 | +1.7 | +8.3 | -1 |

In steady tracking (skipped edges 19 to 39) every crossing lay 3.5 to 3.9 ps after the release and every decision raised the code, right against either edge.

The one wrong decision (edge 5) came in the start transient. sampler_a read V_A below zero, which was right for a rising crossing 4.8 ps after the release, but the polarity from the pulse before (edge 4) was 0, the sign of a falling crossing, so the tracker took the crossing as early. The sampler did not decide wrongly. The polarity read inside the pulse did not match the tank one period later.

## Fix

The bench judges each decision against the release inferred from the pulse (the falling edge of the pulse at mid-rail, carried to the skipped cycle by whole reference periods), with the dead band the sampler is stated to have: its aperture residual (3 ps) and its trim residual (8.3 mV at tt, 2.0 mV at ss, 4.6 mV at ff, turned into time by the tank's slope in the run). The strobe-based count is still printed (wrong_against_strobe) for comparison.
