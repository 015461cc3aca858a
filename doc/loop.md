# dorilo loop bench

The loop bench (`benches/loop.py`, bench `loop`) runs the whole IP on transistors with the logic co-simulated, at 4 GHz (N = 16) and the corner's header, with trap integration and 125 steps an output cycle (2 ps), which resolve the pulse and the sampler's decision. One ngspice run is active at a time, and the bench prints `cpu_s`, the CPU seconds of all its runs.

## Start

Every run starts from the operating point at full supply with osc_en high, so the constant-gm bias and the regulator that feeds the rails are settled at time zero. Node A is held 50 mV apart about its common mode (0.255 and 0.205 V) during the operating point and released at time zero, which kicks the tank. Started from 0 V with osc_en rising, vreg needs 9 to 17 ns to come within 0.5 mV of its final value, which would add two to four reference cycles to every run of the whole deck.

The logic's bridges hold every output at digital 0 through the operating point and for the first 10 ps of the run. The wrapper therefore drives each bit that is low at reset true, into a bridge that inverts, so that every pin holds its reset level (the preset codes, osc_en high, injection off) from the operating point on. The divider's TSPC nets have no DC path, so the decks shunt every node with 100 MOhm (see "Loop deck: operating point at full supply").

From the operating point the tank's frequency is within 0.007% of its settled value from 4 ns on (0.002%, 0.004% and 0.006% at ss, tt and ff, fine 512, search deck).

## Sequence of runs

1. Band sweep. One free-running transient of the search deck steps the band code through 0, 21, 42 and 63 at fine 512 and reads the mean frequency over one whole reference period at each, the first from 0.5 ns and the others 1 ns after their step. The band is interpolated in 1/f.
2. Fine sweep. In that band each of the fine codes 0, 341, 682 and 1023 runs from its own operating point, and its frequency is read over the reference period from 4 ns. A fine step moves the rails' current from the regulator, and in a stepped run f was still 0.024% low 6 ns after a step from 0 to 341 (ss). A cubic through the four points gives the searched code (free-running frequency on target) and the oscillator gain in Hz per LSB there. If the target lies outside the band, the next band is swept.
3. Preset. The preset is the searched code moved by the counted search's resolution (0.2% of f) against the lock point, so that the tracker must cross the searched code. The sampler decides close to where a pulse does no work, so the lock point lies within a few LSB above the searched code, and the preset lies above it. The tracking step (TRACK_GAIN) is the largest number of LSB within 0.02% of f, and the first acquisition step is set so that the successive approximation reaches 0.8% of f, both from the measured gain.
4. Free runs of the loop deck. The whole deck, with injection held off, runs at the preset until just after the first release. It gives the preset's frequency in the loop deck (the code is corrected if it lies more than 0.04% from the aimed frequency) and the tank's crossing against the first release. The reference is delayed by the phase miss until that crossing lies at the asked start error within 1.5 degrees, which takes two free runs, and the last free run serves as the record of the free-running tank. A corrected code takes the gain from the last two free runs, and the reference moves with it by the phase the new frequency gains up to the release. The release's delay after the reference edge comes from one pulse at the end of the band sweep.
5. Acquire run. The same deck with injection enabled after the settle cycles runs 40 reference cycles from the first pulse. The oscillator runs one settle cycle (about 9 ns from its start kick to the first pulse) at every corner, and the free run's last period, 5 to 9 ns after the start, lies where f has settled. The bank's plates are parked by their resistors from the start.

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

- the start error lies more than 3 degrees from the asked value (+90 by default, -90 with `--start-deg -90` or with LOOP_START_DEG=-90 in the environment of `signoff sim`), folded to the nearer of the two lock points 180 degrees apart it must lie 87 to 90 degrees from it;
- the tank before the first pulse departs from the free run's by more than 0.5 ps at any crossing;
- the run ends less than 20 cycles after the reported lock;
- the phase slope exceeds 0.3 degrees a cycle;
- a tracker decision has the wrong sign while the tank's crossing lies outside the sampler's dead band from the release;
- the steady window holds no decision of either sign;
- the tracker ends more than half the way from the searched code to the preset.

Each decision is judged against the release inferred from the pulse: in a skipped cycle, the release of the last pulse carried forward by whole reference periods. The sampler decides a few picoseconds before the release, close to where a pulse does no work, and keeps an offset after trim, so a decision is not judged when the crossing lies between the decision instant less the trim residual and the release plus the trim residual:

| corner | decision before the release | trim residual |
|---|---|---|
| tt | 3.2 ps | 6 mV |
| ss | 4.7 ps | 3 mV |
| ff | 3.4 ps | 3 mV |

The decision instants are the balance of the steady one-LSB dither in the runs below. benches/sampler.sp clocks the sampler from a kit inverter and gives an aperture 1.3 to 1.7 ps longer than pulse_gen's strobe gives.

The millivolts are turned into time by the tank's slope at its crossings in the run.

The steady figures (spur, power, decisions of both signs) come from the acquire run's locked tail: the last whole pattern periods after the reported lock, at least 20 cycles. No separate steady run is made. On the current cells the tail holds the code within one LSB at every corner. It is still not the steady deck the specification describes (started in lock from the code the tracker holds, over whole pattern periods). That run is not built yet.

## Runs

Every run below is of the schematic (pre-layout), one ngspice run at a time, and "bench" names the commit of the bench.

### Current cells

The cells are those of commit be741f9 (release two inverters after the strobe's tap), with 2 ps steps, at +90 degrees, run with `signoff sim signoff/dorilo.toml loop --corner X` on a loaded 8-core machine. The dead band was judged offline on the same records with the figures of the table above, which the bench of commit 0b1ae87 holds.

| corner | lock_cycles | start_error_deg | phase_slope_deg | pattern_spread_deg | wrong decisions | final fine (searched) | spur_dbc | largest line | power_mw | cpu_s | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 90.33 | 0.037 | 0.88 | 0 of 13 | 600 (597) | -42.29 | 250 MHz | 1.2184 | 3501.7 | be741f9 |
| ss | 13 | 90.59 | -0.068 | 1.53 | 0 of 12 | 335 (332) | -39.31 | 250 MHz | 0.9011 | 2530.3 | 0f88c7c |
| ff | 13 | 90.02 | 0.087 | 2.55 | 0 of 12 | 453 (450) | -40.36 | 250 MHz | 1.6477 | 4209.0 | be741f9 |

The line at 62.5 MHz, the gating pattern's rate, is no longer the largest at any corner. The runs on earlier cells below took 5 ps steps, which under-read the pattern (see "Loop: pattern spur at ss under-read at 5 ps steps").

### Resistor feed

The ff runs were made by the bench script alone in signoff's environment for that corner, because under signoff the ff run stopped at the bench's 45-minute limit (see "Loop bench: CPU per corner").

| corner | start | lock_cycles | start_error_deg | past lock | phase_slope_deg | wrong decisions | spur_dbc | power_mw | cpu_s | run folder | bench |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +90 | 15 | 90.05 | 25 | -0.076 | 0 of 12 | -36.97 | 0.9889 | 2183.8 | /work/runs/loop/r3_tt | 116555c |
| tt | -90 | 15 | -89.91 | 25 | -0.060 | 0 of 12 | -36.80 | 0.9888 | 2444.6 | /work/runs/loop/r2_tt_m90 | 116555c |
| ss | +90 | 16 | 90.38 | 24 | 0.041 | 0 of 13 | -30.64 | 0.7409 | 1869.4 | /work/runs/loop/r2_ss | 116555c |
| ss | -90 | 16 | -89.64 | 24 | 0.047 | 0 of 13 | -30.68 | 0.7408 | 1934.7 | /work/runs/loop/r2_ss_m90 | 116555c |
| ff | +90 | 15 | 90.93 | 25 | -0.106 | 0 of 12 | -39.82 | 1.4129 | 2302.8 | /work/runs/loop/d3_ff | 116555c |
| ff | -90 | 15 | -88.94 | 25 | 0.126 | 0 of 12 | -41.50 | 1.4131 | 2543.2 | /work/runs/loop/d3_ff_m90 | 116555c |

The cells are those of commit 6434a54 (bank plates parked by resistors) in every row. In every run the tracker ended below the searched code (fine 484 against a searched 491 at tt, 493 against 500 at ss, 494 against 498 at ff), and the steady window held decisions of both signs. Every run passes the bench's own checks; the spur at ss misses the -35 dBc row.

The -90 degree runs lock as fast as the +90 runs. The first three pulses come before the first skipped cycle, and by then the phase no longer depends on the start: at ss the decisions of the two runs agree within 0.1 ps.

At ss the largest sideband is at 62.5 MHz, the gating pattern's rate, and the pattern spread is 4 to 6 degrees. The successive approximation ends about 10 LSB below the lock point, and the tracker climbs by 2 LSB a decision until cycle 35, inside the steady window. The same record read from cycle 34 gives -34.1 dBc, which is the part the sampler's balance point leaves, about 6.6 ps after the point where a pulse does no work (see "Loop: reference spur from the gating pattern at ss").

Runs on the frozen core (cells of commit 3decfe9, bench before these changes): tt locked in 24 cycles (g_tt) and failed, ss in 13 (g2_ss, spur -34.2 dBc), ff in 15 (g_ff), and ss at -90 degrees in 13 with one decision wrong outside the dead band (m90_ss).

## CPU

On the regulated rail feed (bench of commit 83ade14) a corner cost 2,390, 2,952 and 3,547 CPU seconds at ss, tt and ff on the shared machine. The bench of commit f3b437d on its own cells cost 1,927 CPU seconds at ss on the same machine in the same hours (870 in CI on a quiet machine). The acquire run took the same number of time points (66,321 against 65,839 at ss) and 20% more CPU (1,864 against 1,553 s), as the cells now hold about 24% more devices. The search took 359 s against 259 s, because each fine code runs for 8.4 ns from its own operating point, and the two free runs 168 s against 115 s. The ff run took 59.5 minutes of wall time beside another loop run and other benches, at the edge of the bench's 60-minute limit.

With the bench of commit 116555c a corner costs 1,870 to 2,450 CPU seconds at tt and ss (table above), against the aim of about 1,200, and took 31 to 37 minutes of wall time on the shared machine. The band and fine sweeps take 230 to 390 s, the two free runs 130 to 210 s, and the acquire run, 40 cycles of the whole deck, 1,500 to 2,000 s. At ff the whole bench took 38 and 43 minutes at +90 and -90 degrees (d3_ff, 2,303 CPU s, and d3_ff_m90, 2,543 CPU s), close to the limit on a loaded machine; the first ff run under signoff (r1_ff, bench of commit dc95a09, with a third free run) was stopped at the bench's 45-minute limit, which is now 60 minutes. The cuts, what remains and the trials withdrawn are in "Loop bench: CPU per corner".
