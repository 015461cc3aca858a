# CI: over its budget on the regulated feed

## Seen
`.ci/run` on a clean clone of commit 19e1298 took 71 minutes and 362 CPU minutes on 8 cores, against 30 minutes and 135 CPU minutes. The CI run of commit f3b437d, before the regulated feed, took 25 and 113. The loop bench took 8,731 CPU s over its three corners, injection 3,181, tuning 2,996, buffer 2,109 and model 1,708.

Run alone on a quiet machine (commit 936ce0b, schematic), the same benches took: loop 1,582 CPU s at tt (acquire run 1,200), injection 1,821 at ss, buffer 1,265 at ss, model 313 at tt, and tuning 127 and 108 at ss 125 C with the single and doubled wire load. Eight copies of one search deck run side by side took 1.2 times the CPU of one run alone (1.0 to 1.5), so the CI figures also carried a host that was slower than this one.

## Cause
- Every transient now carries bias_cgm (54 devices, its long channels built as stacks), rail_reg and the resistor DAC, about 100 devices that sit still in every run and are evaluated at every step. The oscillator went from about 70 devices to 168.
- The loop deck holds XSPICE devices (the logic's bridges and its co-simulated RTL), and with any 'A' device ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every loop log). Under trtol 1 the deck takes bursts of 0.7 to 1 ps steps for about 35 ps after every tank crossing, where out_buffer and the divider switch, and rejects one point in four. The same deck with its pins driven by sources took 1,364 points in 6 ns against 2,415 plus 760 rejected (tt, band 16, fine 620). This is why the loop decks hold about 385 points a nanosecond.
- The injection bench's locked runs took steps of 2.5 ps, set by their longest step, not by what their figures need.
- Most buffer seeds took two duty runs: the first took its fine code from a straight line between the band's fine ends, and the fine curve bows above that line, so the run landed 0.6 to 0.9% above 4.5 GHz, past the 0.5% tolerance.

## Fix
- Injection locked runs at 4 ps steps: 150 CPU s a run against 240. The trapezoidal rule's phase lag slows the tank by about 0.06% at 4 ps against 2.5 ps, in the run's own free window too, so the detuning is read at the step the run is judged at. The band map (steps of 2 ps) is now scaled to the locked runs' readings instead of taking them in as points: mixed in, they bent the quadratic map and sent the first low-side run to -1.98% instead of -1.0%.
- Buffer seeds: the first duty run's code is bent by the median bow of the seeds before it, read from their last duty runs (k in s = x + k x (1 - x), about 0.25 at ss). The bench took 71 runs and 923 CPU s against 97 and 1,265, and gave duty 49.196 to 50.948% against 49.235 to 51.020% (buffer bench, ss, schematic).

## Tried and withdrawn
- The loop bench's search deck at reltol 5e-4 instead of 1e-4: the search took 144 CPU s against 270 at tt and found fine 604 against 603. In the CI run of commit 7de3a8b the first free run then read +0.041% from the aimed preset, just past the 0.04% tolerance, the second ran at fine 618 instead of 620, and the acquire run locked in 22 cycles against the limit of 20 (lock_typical), where fine 620 had locked in 18. The search keeps reltol 1e-4. At 1e-3 it stopped at ff on "timestep too small" at ref_in 0.48 ns into the band sweep. The lock time's dependence on where the preset lands inside its tolerance is a finding of its own (note: Loop: lock time against the preset).
- `set xtrtol=7`, which keeps trtol at 7 with XSPICE devices: the loop deck's free run at tt took 36.8 CPU s against 68.0, with its tank 0.046% slower, but the acquire run stopped on "timestep too small" at ff (9.09 ns, on a clk_out edge just after the first pulse) and at tt (109 ns). Adding reltol 5e-4, or adc_bridge delays of 10 ps, or xmu of 0.45 or 0.4, did not stop it.
- Gear integration of order 2 with xtrtol 7 ran the first 14 ns of the ff acquire run of commit 40fb00b in 71 CPU s against 98 for the trapezoidal rule under trtol 1, without stopping. Its tank ran 0.32% slower than the trapezoidal one over the free stretch, with the same swing, and the first pulse left it half a tank period away from the trapezoidal run's phase, so it is no drop-in: the search and the free runs would have to use it too and every loop figure be judged again. Under trtol 1 it took 133 CPU s.
- trtol 3 or 5 with reltol 5e-4: the first 14 ns of the ff acquire run cost 8.6 and 8.1 CPU s a nanosecond, against 8.1 for the free run under the defaults, so nothing was gained.

The loop deck's cost a nanosecond is left as it was. Its acquire run of 171 ns is most of the loop bench at every corner.

## Result
The CI run of commit 40fb00b (clean clone, empty HOME, 8 cores) took 36 minutes and 173 CPU minutes and ended SIGNOFF OPEN with every row met before still met. The loop bench took 4,450 CPU s (tt 1,510, ss 1,178, ff 1,761, its acquire runs 1,165, 895 and 1,306), tuning 1,478, injection 1,265, buffer 856 and model 856. The budget is still missed: the loop decks must come to about a third of their cost before CI fits 135 CPU minutes and 30 minutes.

The CI run of commit c140835, which changes docs and pending only after 40fb00b, took 38 minutes and 183 CPU minutes with the same figures: loop 4,678 CPU s (tt 1,595, ss 1,274, ff 1,809), tuning 1,707, injection 1,353, buffer 870 and model 924.
