# Loop: reference spur from the gating pattern at ss

## What was seen

The steady window of the loop run at ss on the frozen core (run g2_ss, cells of commit 3decfe9, schematic) gave a largest sideband of -34.2 dBc at 62.5 MHz from the carrier, the rate of the gating pattern, against a limit of -35 dBc. The tracker dithered between two adjacent fine codes, and the skipped cycle's crossing lay 0.2 to 0.9 ps before the release, but the output phase of the cycle after each skipped pulse sat 5.7 degrees from that of the three pulsed cycles.

## Cause

The tracker balances where sampler_a's decision changes sign, close to the release. The injection bench's correction curve puts the point where a pulse does no work about 5.4 ps before the release at ss. So in the locked state the free-running tank drifts about 5 ps from where the pulses would leave it, the three pulses in a row hold it there, and the fourth, after the skipped cycle, moves it back by a period's worth of that drift. The repeated step at one cycle in four is the 62.5 MHz sideband.

## With the plates parked

On the cells of commit 6434a54 (bank plates parked by resistors, one settle cycle, preset above the searched code) the spur at ss grew to -30.6 dBc at 62.5 MHz (runs /work/runs/loop/r1_ss1, bench of commit dc95a09, and r2_ss, bench of commit 116555c, schematic), with a pattern spread of 6.1 degrees. Two things add up:

- The successive approximation ends about 10 LSB (0.12% of f) below the lock point, because its decisions come every other cycle, while the phase still carries the last large step. The tracker then climbs by 2 LSB a decision (a run of equal decisions doubles the step) until edge 35, inside the steady window that starts at the reported lock (edge 18).
- The offset between the sampler's balance point and the no-work point remains. The same record read from edge 34 to the end, after the climb, gives -34.1 dBc.

At tt (run r1_tt) the pattern spread was 3.0 degrees and the spur -37.0 dBc. With the start at -90 degrees the ss spur was the same (-30.7 dBc, run r2_ss_m90).

## Fix

Applied on the cells of commit be741f9: the release comes two inverters after the strobe's tap, with N35 weaker, so that the strobe leads the release by about 4 ps more at ss with the widths unchanged. Read at 2 ps steps, the 5 ps runs above under-read the pattern, and the offset was about 3.4 ps at ss rather than 6.6. See "Loop: pattern spur at ss under-read at 5 ps steps".
