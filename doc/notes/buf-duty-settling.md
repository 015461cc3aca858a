# Buffer bench: duty still moving at tt

## What we saw
The buffer bench of commit 9554ae8 at tt, on the frozen oscillator cells, failed seeds 20 and 26 because the two halves of the duty window disagreed by more than 0.2% (49.62% then 49.89%, and 49.99% then 49.76%). Every other seed at tt, and every seed at ss, settled (schematic, pre-layout).

## Cause
The duty run starts from the state where the seed's search ended. The first stage of out_buffer is biased through 500 kOhm, so its bias settles with a time constant of about 3 ns, and after the shortened search (8.4 ns at tt) a few seeds were still settling.

## Fix
A duty window that is still moving now runs on from where it ended with the same codes, up to twice, and fails only after that. The seeds that settled the first time keep their figures.

Since every run starts from the operating point (note: buffer and jitter benches, start from the operating point), a duty window still moving is repeated with its settle doubled instead.
