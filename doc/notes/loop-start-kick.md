# Loop deck: free-running frequency drifting after a large start kick

## What was seen

Free-running in the whole loop deck at band 17, fine 594 (tt), the tank ran at 4.000 GHz between 4.5 and 10 ns, the window the preset search used, and then fell steadily to 3.985 GHz at 55 ns. The preset codes were therefore about 0.4% fast by the time injection ran, and the tracker spent the whole acquire run pulling the fine code up. The same oscillator alone, with a 50 mV kick, held its frequency within 0.001% from 4 to 60 ns.

## Cause

The deck kicked the tank with 0.45 V and 0.25 V on a_p and a_n, 200 mV apart and 0.05 V off the common mode. Removing the samplers, the switch, the pulse generator or the divider one at a time left the drift in place; shrinking the kick to 50 mV about the common mode cut it to about 0.08% over 20 ns. The large kick sets a slow mode going that the small one hardly touches.

## Fix

The loop deck kicks the tank by 50 mV about its common mode (0.325 V and 0.275 V). The remaining drift of about 0.1% is within what the tracker's first steps absorb.
