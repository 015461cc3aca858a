# Loop: at ss the tracker balances before the release

## What was seen

The loop bench at ss (start +90 degrees, two settle cycles, schematic, pre-layout, run folder /work/runs/t2/loop_ss, bench of commit e8efd43, cells of merge b98979d with the servo rail feed, neg_res at 56 fins and the wider pulse_gen widths) locked in 13 cycles with a phase slope of 0.034 degrees a cycle, and failed with "loop: 5 of 12 tracker decisions have the wrong sign outside the dead band (-0.5 to +2.9 ps from the release)". From skipped edge 14 on, the tank's crossing lay 3.0 to 6.2 ps before the inferred release and 7.7 to 10.8 ps after the release strobe, and the tracker stepped both ways there. The same bench at tt passed with none of 12 wrong.

## Cause

Not settled. The tracker balances where sampler_a decides, here about 10 ps after the release strobe, and the strobe now leads the release by about 14 ps at ss at width code 10. The dead band (aperture residual 2.4 ps, trim residual 3 mV at ss) was stated for the narrower pulse_gen, so the sampler's balance point now lies about 3.5 ps before the release, outside it. This is not a timing fault of the bench: the frequency was settled before the first pulse (preset within 0.006% of its aim in both free runs).

## Fix

None in the bench. The sampler's aperture residual at ss, or the strobe's lead at width code 10, must be measured again on the merged cells and the dead band restated, or the release strobe moved; the check was left as strict as it was.
