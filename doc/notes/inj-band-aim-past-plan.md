# Injection bench: band aim past the end of the plan

## What was seen

At ss the first map (band 4, the bench's guess) ran from 3.455 to 3.909 GHz, and the bench stopped with "no band left to reach 4.5000 GHz" without mapping another band (schematic, pre-layout, run folder /work/runs/t2/inj_ss/build/signoff_r1, cells of merge b98979d with the servo rail feed and neg_res at 56 fins).

## Cause

The next band is aimed from the first map with a rough step of 3.5% a band, which gave band -2. The bench took any band outside 0 to 63 as the end of the search. The same band ran at 3.455 GHz at fine 0 whether started from zero with uic or from the operating point, so the start was not the cause.

## Fix

The aimed band is clamped to 0 to 63, and the search stops only at a band already mapped. The guess for ss (band 4) is now far from 4.5 GHz and costs one more map.
