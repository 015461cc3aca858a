# out_buffer: operating point that does not converge

## What we saw
A direct DC operating point of decks holding out_buffer can fail. ngspice reports that gmin stepping, true gmin stepping and source stepping all failed, and every node ends as NaN. We met it three times:

- a trial sizing with one-to-one blend and pre-driver stages, at tt without mismatch;
- the final cell at ff with mismatch seed 27, in 1 of 300 seeds over tt, ss and ff (buffer alone with its load);
- the final cell with the oscillator at ff, band 0 and fine code 512, without mismatch, in 1 of 90 band and fine codes over the three corners.

## Cause
At DC each input inverter sits at its own trip point through its feedback resistor, and three or four more inverting stages follow, each with a DC gain near 25. The BSIM-CMG model has no voltage limiting, so a Newton step on such a chain can throw nodes far outside the rails, and the failing runs end with every node at NaN. The outcome depends on tiny changes: zeroing the offset of almost any single device, including one in the port inverter, lets the same deck converge. Sizing the later stages PMOS-heavy puts their trip points 14 to 18 mV above the input inverters', which saturates them at DC. Failures became rare in our runs but did not disappear.

## Fix
The buffer bench ramps vdd from zero over 100 ps, so the transient starts from an all-zero operating point and never solves the biased chain directly. In the two ff seeds we compared, the duty agrees with a directly solved start to within 0.03%. Every deck that holds out_buffer (the loop decks included) should start the same way, or at least with `.options rshunt=1e12`, which also cured the failing seed.

The buffer bench no longer starts from zero, since the rails are fed from the regulator. It solves the operating point with the blend node z held (note: buffer and jitter benches, start from the operating point). The three-stage cell of the current design converged in the small-signal operating point at tt and ss with `.options rshunt=1e12`.
