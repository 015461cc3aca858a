# Loop: reference spur from the gating pattern at ss

## What was seen

The steady window of the loop run at ss on the frozen core (run g2_ss, cells of commit 3decfe9, schematic) gave a largest sideband of -34.2 dBc at 62.5 MHz from the carrier, the rate of the gating pattern, against a limit of -35 dBc. The tracker dithered between two adjacent fine codes, and the skipped cycle's crossing lay 0.2 to 0.9 ps before the release, but the output phase of the cycle after each skipped pulse sat 5.7 degrees from that of the three pulsed cycles.

## Cause

The tracker balances where sampler_a's decision changes sign, close to the release. The injection bench's correction curve puts the point where a pulse does no work about 5.4 ps before the release at ss. So in the locked state the free-running tank drifts about 5 ps from where the pulses would leave it, the three pulses in a row hold it there, and the fourth, after the skipped cycle, moves it back by a period's worth of that drift. The repeated step at one cycle in four is the 62.5 MHz sideband.

## Fix

Not applied. Either the sampler must decide about 5 ps earlier (the release strobe's lead over the release, in pulse_gen) so that its balance point meets the no-work point, or the logic must offset the sampler's threshold by the tank's slope times that time, with the sign of the pulse polarity, through the trim code. The loop bench reports the figure as measured.
