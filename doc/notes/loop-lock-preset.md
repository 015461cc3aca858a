# Loop: lock time against the preset

## Seen
In the CI run of commit 7de3a8b, whose loop bench searched at reltol 5e-4 instead of 1e-4, the acquire run at tt locked in 22 reference cycles, against the limit of 20 and against 18 in the CI run of commit 19e1298 (schematic, pre-layout, cells of commit f1172c1). Nothing in the loop deck had changed. The search found fine 604 instead of 603, the first free run read +0.041% from the aimed preset (the tolerance is 0.04%), and the second free run moved the preset from 621 to 618, where 19e1298 had run at 620.

From 618 the successive approximation went 554, 586, 570, 578, 582, 584 and ended at 588 by edge 20, about 8 LSB below the code the loop settles at (595 to 596). The tracker then climbed by one step each pattern period. The phase of the cycle after a skipped pulse, which carries a period of free-running drift, moved from 317.8 to 311.6 degrees over that climb, more than the 5 degree window, so lock counted only from edge 24. The lock flag itself rose at edge 15.

## Cause
The acquisition's last step leaves the code up to several LSB from the settled one, depending on where the preset lands inside its tolerance, and the tracker closes that gap at one step a pattern period. On today's gated pattern that takes up to about 16 cycles, so lock_typical at tt holds only for some presets inside the search's resolution.

## Fix
None in this bench: the search keeps reltol 1e-4, which reproduces the preset of 620 and 18 cycles (note: CI over its budget on the regulated feed). The tracker that decides every period, with its gear and run limit set from the limit cycle at the real lag, replaces the gated one, and its lock time is to be judged over presets spread across the search's resolution rather than at one.
