# dorilo loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole IP on transistors with the logic co-simulated, at 4 GHz (N = 16) and the corner's header, with trap integration and 50 steps an output cycle. One ngspice run is active at a time, and the bench prints `cpu_s`, the CPU seconds of all its runs.

## Sequence of runs

1. Band sweep. One free-running transient of the search deck steps the band code through 0, 21, 42 and 63 at fine 512 and reads the mean frequency over one whole reference period at each. The band is interpolated in 1/f.
2. Fine sweep. A second transient steps the fine code through 0, 341, 682 and 1023 in that band. A cubic through the four points gives the searched code (free-running frequency on target) and the oscillator gain in Hz per LSB there. If the target lies outside the band, the next band is swept.
3. Preset. The preset is the searched code moved by the counted search's resolution (0.2% of f) against the lock point, so that the tracker must cross the searched code. The lock point lies above the searched code because the tank slows by about 0.15% over the first 100 ns after its start. The tracking step (TRACK_GAIN) is the largest number of LSB within 0.02% of f, and the first acquisition step is set so that the successive approximation reaches 0.8% of f, both from the measured gain.
4. Free runs of the loop deck. The whole deck, with injection held off, runs at the preset until just after the first release. It gives the preset's frequency in the loop deck (the code is corrected if it lies more than 0.04% from the aimed frequency) and the tank's crossing against the first release. The reference is delayed until that crossing lies at the asked start error within 1 degree, and the last free run serves as the record of the free-running tank. A corrected code takes the gain from the last two free runs, and the reference moves with it by the phase the new frequency gains up to the release. The release's delay after the reference edge comes from one pulse at the end of the band sweep.
5. Acquire run. The same deck with injection enabled after the settle cycles runs 40 reference cycles from the first pulse. The oscillator runs one settle cycle (about 9 ns from its start kick to the first pulse) at tt and ff, and eight at ss (about 37 ns), where the frozen core's frequency still falls by about 0.2% a nanosecond 9 ns after its start.

The search deck is dorilo_ilcm without the divider (which runs from clk_out and does not load the tank), with the control pins driven from sources through kit inverters instead of the logic: about half the devices of the loop deck. The loop deck's free run corrects any difference between the two.

Frequencies are read over whole reference periods, because with the first strobes the free-running tank ran about 1.2% slower while the reference was high than while it was low (see "Loop: tank frequency follows the reference half-period").

## Figures and checks

| figure | how it is measured |
|---|---|
| lock_cycles | reference cycles from the first pulse until the output phase, read one output cycle after each reference edge, stays within 5 degrees of the settled phase of its place in the gating pattern (circular mean over the last two pattern periods) and the lock flag is up |
| pattern_spread_deg | spread of the settled phases over the four places of the pattern |
| start_error_deg | the free-running tank's rising crossing against the first pulse's release (falling edge of the pulse at mid-rail), from the free run at the same codes and delay; positive when the crossing comes after the release |
| spur_dbc | largest sideband of clk_out around 4 GHz at a multiple of the pattern rate (62.5 MHz), out to 2 GHz either side, from an FFT over a whole number of pattern periods of the locked tail |
| power_mw | supply power of dorilo_ilcm (every analog block) over the same window |
| phase_slope_deg | mean phase of the last 4 cycles less that of the 4 before, over 4 |

The bench fails when:

- the start error lies more than 3 degrees from the asked value (+90 by default, -90 with `--start-deg -90`), folded to the nearer of the two lock points 180 degrees apart it must lie 87 to 90 degrees from it;
- the tank before the first pulse departs from the free run's by more than 0.5 ps at any crossing;
- the run ends less than 20 cycles after the reported lock;
- the phase slope exceeds 0.3 degrees a cycle;
- a tracker decision has the wrong sign while the tank's crossing lies outside the sampler's dead band from the release;
- the steady window holds no decision of either sign;
- the tracker ends on the preset's side of the searched code.

Each decision is judged against the release inferred from the pulse: in a skipped cycle, the release of the last pulse carried forward by whole reference periods. The sampler decides a little after the release (its aperture less the release strobe's lead) and keeps an offset after trim, so a decision is not judged when the crossing lies between the trim residual before the release and the aperture residual plus the trim residual after it:

| corner | aperture residual | trim residual |
|---|---|---|
| tt | 2.9 ps | 6 mV |
| ss | 2.4 ps | 3 mV |
| ff | 2.1 ps | 3 mV |

The millivolts are turned into time by the tank's slope at its crossings in the run.

The steady figures (spur, power, decisions of both signs) come from the acquire run's locked tail: the last whole pattern periods after the reported lock, at least 20 cycles. The tail starts in lock from the code the tracker holds, so no separate steady run is made.

## Runs

Every run below is of the schematic (pre-layout), one ngspice run at a time; -90 degrees was run at ss only. "Cells" names the commit whose leaf cells were netlisted.

| corner | start | lock_cycles | spur_dbc | power_mw | cpu_s | run folder | cells | bench result |
|---|---|---|---|---|---|---|---|---|
| tt | +90 | 14 | -28.7 | 1.00 | 1740 | /work/runs/loop/f1_tt | dde4b74 (frozen core, first injection switch) | fails: steady window 6 raising, 0 lowering decisions |
| tt | +90 | 24 | -34.4 | 0.99 | 1561 | /work/runs/loop/g_tt | 3decfe9 (frozen core, resized switch) | fails: lock_cycles over 20, so 16 cycles past lock; steady window 4 raising, 0 lowering |
| ss | +90 | 13 | -34.2 | 0.74 | 1730 | /work/runs/loop/g2_ss | 3decfe9 | passes its checks; spur misses the -35 dBc row by 0.8 dB |
| ff | +90 | 15 | -41.4 | 1.41 | 1781 | /work/runs/loop/g_ff | 3decfe9 | passes its checks |
| ss | -90 | 13 | -34.2 | 0.74 | 2041 | /work/runs/loop/m90_ss | 3decfe9 | fails: 1 of 13 decisions wrong outside the dead band |

In both tt runs the start error was 90.1 degrees (89.3 at ss, 90.1 at ff), no decision was wrong outside the dead band, and the phase slope over the last 8 cycles was under 0.2 degrees a cycle. The steady figures come from the locked tail, not a separate steady run. Judged against the release strobe instead of the inferred release, 4 decisions would have counted wrong at ss and at ff, none against the release. What fails is the tank's drift after its start: in g_tt the tracker's code had to rise from 451 at cycle 10 to 471 at cycle 41 (0.28% of f), so it ends its acquisition short of the lock point, every decision of the tail raises the code, and the skipped cycle's phase comes within 5 degrees of its settled place only at cycle 26 (see "Loop: free-running frequency drifting after start-up").

At ss (g2_ss, eight settle cycles) the tracker settled by cycle 13 and then dithered between fine 461 and 462, with the skipped cycle's crossing 0.2 to 0.9 ps before the release. The largest sideband is at 62.5 MHz, the gating pattern's rate: the cycle after each skipped pulse sits 5.7 degrees from the other three. The injection bench finds that a pulse does no work when the crossing lies about 5.4 ps before the release at ss, so the tracker, which balances where the sampler does, holds the tank about 5 ps from the point where the pulses would leave it alone, and every pulse after a skip pulls it back. Moving the sampler's decision point by those 5 ps (the release strobe's lead) would take most of the pattern out.

## CPU

A corner costs 1,560 to 1,780 CPU seconds on the frozen core (g_tt, g2_ss, g_ff), above the aim of about 1,200. The two search sweeps take about 100 s, each free run of the loop deck 50 s at tt and more where the wait before the first pulse is longer, and the acquire run, 40 cycles of the whole deck at about 420 time points a nanosecond, the rest. The lock point calibration run of the first bench is gone, and the steady figures come from the acquire run's tail instead of a second 40-cycle run.
