# Reach check: a target taken for a gap between bands that were never measured

## What we saw
In the reach table made at ff with the search of commit 9554ae8, seed 16 failed 4.5 GHz with "falls between the fine spans of adjacent bands". The bands listed were 27 to 29, all above 4.5 GHz (band 29 from 4.634 GHz at fine 0), and 51 to 53, all below it, so bands 30 to 50 had never been measured.

## Cause
At ff one run per seed measures the candidate bands of both targets, 3.0 and 4.5 GHz, and the 4.5 GHz search started from all six. Its band choice treated any target between a band above it and a band below it as a gap, although the two were 22 bands apart.

## Fix
A target between two measured bands that are not neighbours sends the search on to the unmeasured bands next to the nearer of the two. A gap is reported only between adjacent bands.

With that fix and longer settling after a jump of several bands (0.4 ns a band, up to 1.6 ns), seed 16 at ff reached 3.0 GHz in band 61, and its 4.5 GHz search went on to bands 30 to 32 but failed there with "frequency still moving" (4.507 then 4.475 GHz in band 31).

## A step that toggles every bank bit
The search reached band 31 from band 33, a step of two bands that toggles all six bank bits. A 25 ns run of seed 16 at ff with that step (run folder mismatch/s16, commit 437d85d) shows the kick: the swing fell from 0.27 to 0.17 V, the tank ran at 4.72 GHz while it recovered, and band 31 settled at 4.473 GHz about 0.9 ns after the step. The 0.8 ns that a two-band step was given left the window on the recovering cycles. The settling time now counts the bits a step toggles as well as the bands it jumps, so that step gets 1.6 ns; seed 16 then reached 4.5 GHz in band 32 (run folder mismatch/s16b), and `make mismatch` on commit 3278ba4 has all 30 seeds reaching every target at tt and ff.
