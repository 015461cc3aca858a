# Injection

Once per reference period pulse_gen closes the inj_switch NMOS pair across node A for a few tens of picoseconds. V_A collapses while node B keeps its state, so the tank restarts from the release near a zero crossing. The logic skips one pulse in four, and in the skipped cycle sampler_a, clocked by strobe_release, reads whether the free-running crossing came early or late. sampler_b, clocked by strobe_hold inside the pulse, reads the sign of the frozen V_B, which gives the polarity.

The operating width code is 10 (w1 high, w0 low), and the logic drives it by default. Codes 00 and 01 leave more of the swing on node A and correct an early tank less. Code 11 freezes the tank longer and corrects a late tank less (table below).

| width code | tt | ss | ff |
|---|---|---|---|
| 00 | 10.0 ps | 13.8 ps | 7.8 ps |
| 01 | 12.9 ps | 18.7 ps | 9.7 ps |
| 10 | 16.2 ps | 24.2 ps | 11.5 ps |
| 11 | 19.3 ps | 29.7 ps | 13.2 ps |

Pulse widths from benches/pulse_gen.sp with each corner's models, supply, temperature and scales (cells of commit be741f9, schematic). Both strobes end an RC delay after they rise (109 ps at tt, 150 ps at ss, 77 ps at ff), because an evaluating sampler loads the tank.

The release comes three inverters after the node where the release strobe trips, so strobe_release leads the release by 10.2, 13.9 and 8.3 ps at tt, ss and ff (code 10). With the sampler's aperture this puts the skipped cycle's decision close to the point where a pulse does no work (see "Residuals for the tracker").

## Testbench

benches/injection.py drives dorilo_osc with inj_switch, pulse_gen and ref_buffer at ratio 18 (reference 250 MHz), with both samplers, out_buffer and a divider input as loads. The reference comes through 200 Ohm with 30 ps edges, and every logic input comes from a kit inverter. It runs in three steps:
- A free run of the band that holds 4.5 GHz, with the fine code stepped inside the run, measures the free-running frequency over whole reference periods with the reference running. It also gives the phase step that the strobes take from the tank at each reference edge.
- Sixteen single pulses on the free-running tank, a few nanoseconds apart and each placed for a chosen phase error, give the correction curve. The phase error is the free-running tank's phase at the release (the 50% point of the pulse's falling edge), positive when its rising crossing came first. The correction is judged from the settled tank just before the next pulse, carried back to the release, without the strobes' step. The curve repeats every 180 degrees and is written to correction_curve.csv in the run folder. Each pulse is placed on the assumption that the one before left the tank 10 degrees ahead, which fails after a flip or a strong correction. The first pulse lands wherever the free-running tank is, so when its error lies more than 30 degrees from zero the sweep is repeated with every edge moved to put it at zero. Where that leaves more than 30 degrees between unflipped points, a second run fills the gap with pulses 12 degrees apart, each followed by one aimed at zero error. It repeats the first run's first pulse and places every later one from the phase that the pulse before leaves, read off the first run's curve.
- Locked runs with a pulse in every reference period at detunings set by the fine code. Each run measures its own free-running frequency over one reference period before injection starts, and then injects 24 periods. The tank's phase is read half a reference period after each edge.

The map and the curve take steps of at most 2 ps, and the locked runs steps of at most 4 ps, which cost 150 CPU s a run against 240 at 2.5 ps. The trapezoidal rule's phase lag slows the tank by about 0.06% more at 4 ps, in the locked run's own free window too, so each run's detuning is read at the step it is judged at. The map is scaled to the locked runs' readings of the band for aiming the next run, rather than taking them in as points.

A run holds lock when, over the 16 periods that follow the first 8, the phase repeats within 3 degrees from one period to the next and its slope over the last 8 periods stays under 0.3 degrees a period. A slip moves the phase by 180 degrees and a tank that is not held drifts, so either fails. The first run is placed where the curve, iterated period by period and judged in the same way from first errors up to 40 degrees either side of the no-work point, stops holding. The largest correction alone would overstate the low side, where a late tank rings about its settled phase because the curve's slope there is close to two. The next runs step away from it by 0.05% of detuning, doubling the step, until a held and a lost run bracket the edge, and a bracket wider than about 0.05% is halved. Every run is written to locked_runs.csv with its repeat error, slope and the period from which it stays within 3 degrees.

Every run starts from the DC operating point with osc_en high, so the bias and vreg are settled at t = 0, and the tank is held 220 mV apart by its initial condition during the operating point and released at t = 0. On the cells of commit af7c61e at ss, 125 C (band 6, schematic, a settling copy of the map deck without the reference) the frequency was within 0.012% of its value 8 ns later from 3.5 ns, where the first free window starts, and within 0.002% from 5.5 ns. A step of half the fine range dips vreg by about 0.1 mV, which the regulator recovers over about 6 ns, so the map waits 4.5 ns after each step (f within 0.012% of its settled value, 0.005% from 5.5 ns). The operating point is given 500 iterations. A run whose gmin stepping fails while source stepping does not is repeated with 100 MOhm on every node and gmin stepping off, and the runs after it start so.

The eight settling periods come from two development runs of 40 periods with the same deck at ss (schematic, run folder /work/runs/inj/dev). At +0.689% the phase stayed within 3 degrees from period 4, and at -0.761% from period 5, ringing about its settled value with the sign alternating. A run that needs more than eight periods is counted as lost, so the edges found are on the safe side.

The bench prints lock_range_pct (the smaller side), lock_range_high_pct and lock_range_low_pct (the largest detuning held), lost_high_pct and lost_low_pct (the smallest that was lost), settle_cycles, the peak corrections, the no-work phase, the collapse, curve_every_pulse_pct (the edge the curve predicts) and cpu_s. `--gated` runs the earlier pattern (a pulse skipped after the first one and then one in four, gate high in the cycle before the skipped pulse) with the same judgement applied one pattern period apart, `--width` sets another width code, and `--curve-only` stops after the curve.

## Correction curve

The curve at ss, 4.5 GHz, code 10, on the frozen core with the committed switches (schematic, run /work/runs/inj/final_ss2):

| phase error (deg) | -58.8 | -44.5 | -30.4 | -12.0 | 19.3 | 39.0 | 61.8 | 84.9 |
|---|---|---|---|---|---|---|---|---|
| correction (deg) | -103.7 | -68.1 | -44.2 | -19.9 | 13.0 | 30.1 | 44.9 | 45.0 |

A tank at -74.7 degrees flips to the other polarity. A pulse does no work at +6.8 degrees (the free-running crossing 4.2 ps ahead of the release), and the switches leave at most 3.2% of the swing on node A. The curve is lopsided because the tank runs faster while its swing recovers after a pulse, which adds to the correction of a late tank and takes from that of an early one. At tt (run /work/runs/inj/final_tt_curve) the peaks are +41 and -103 degrees, the no-work point is +4.0 degrees and the collapse 2.2%. At ff (run /work/runs/inj/final_ff_curve, band 30) they are +37 and -149 degrees, +4.3 degrees and 1.8%.

## Lock range

With a pulse in every period the smaller side of the range sets lock_range_pct. The figures below come from `signoff sim signoff/dorilo.toml injection --corner ss` on commit 54d4b34, code 10, with the cells of commit 2da63f2 (schematic, pre-layout, log and locked_runs.csv in /work/runs/inj/signoff_ss).

| side | held | lost | repeat error, held / lost | the lost run |
|---|---|---|---|---|
| high (fast tank) | +0.744% | +0.787% | 0.24 / 165.9 deg | slips twice in the 16 judged periods |
| low (slow tank) | -0.980% | -1.028% | 2.24 / 10.24 deg | rings at half the reference rate, decaying by about 7% a period, and is still 3.9 degrees from one period to the next at the end |

lock_range_pct is 0.744 against the specification's 1.0%, and the bench took 770.7 CPU seconds (map, curve and four locked runs). The curve of the same run peaks at +45.7 and -109.5 degrees, does no work at +6.4 degrees (3.97 ps) and leaves at most 3.16% of the swing on node A. It predicts 0.705% for a pulse every period, and the held run at +0.744% removes 48 degrees a period, a little more than the single-pulse peak. Note that the low side's lost run did not slip. Its edge is set by how fast the ringing dies within the window, so a longer window would move it out, but the high side is the smaller one either way. Holding 1.0% on the high side needs 65 degrees from each pulse, so the early peak of the curve must grow by about 18 degrees.

### On the regulated feed

The same bench on the regulated feed (bench of commit 934bc7d, cells of commit f1172c1, ss, code 10, schematic, pre-layout, run outside `signoff` with the header and netlist that `signoff sim` wrote, so without its time-out):

| run | band, fine | detuning | repeat error (deg) | slope (deg a period) | within 3 deg from period | held |
|---|---|---|---|---|---|---|
| lock_high_0 | 4, 521 | +0.826% | 0.01 | -0.000 | 0 | yes |
| lock_high_1 | 4, 525 | +0.875% | 177.82 | +7.223 | | no |
| lock_low_0 | 4, 373 | -1.094% | 17.37 | +0.022 | | no |
| lock_low_1 | 4, 377 | -1.040% | 7.61 | -0.006 | 14 | no |
| lock_low_2 | 4, 384 | -0.946% | 1.53 | -0.001 | 7 | yes |
| lock_low_3 | 4, 381 | -0.986% | 3.13 | -0.003 | 9 | no |

lock_range_pct is 0.826 (high side; low side 0.946%), with the locked runs at steps of 2.5 ps. The curve peaks at +54.6 and -152.1 degrees, does no work at +5.4 degrees (3.31 ps), leaves at most 3.17% of the swing on node A and predicts 0.842% for a pulse every period. The regulated feed holds the rails stiffer through the collapse than the resistor feed, which took 9 degrees off the phase gained while the swing recovers; the early peak still needs about 71 degrees for 1.09%. The bench took 3,044 CPU seconds on a loaded 8-core machine, with six locked runs of 103 ns at 390 to 450 s each; the resistor feed's bench (commit f3b437d) took 1,788 s on the same loaded machine with four locked runs.

With the locked runs at steps of 4 ps (CI run of commit 7de3a8b, same cells, ss, code 10, schematic, pre-layout):

| run | band, fine | detuning | repeat error (deg) | slope (deg a period) | held |
|---|---|---|---|---|---|
| lock_high_0 | 4, 521 | +0.765% | 0.00 | +0.000 | yes |
| lock_high_1 | 4, 525 | +0.815% | 0.01 | -0.000 | yes |
| lock_high_2 | 4, 533 | +0.914% | 117.99 | -21.669 | no |
| lock_high_3 | 4, 529 | +0.864% | 127.34 | -1.351 | no |
| lock_low_0 | 4, 386 | -0.976% | 2.10 | -0.002 | yes |
| lock_low_1 | 4, 382 | -1.030% | 6.09 | -0.006 | no |

lock_range_pct is 0.815 (high side; low side 0.976%), within the 0.05% bracket of the run at 2.5 ps, and the bench took 1,386 CPU s with six locked runs. The same code 521 reads +0.765% at 4 ps against +0.826% at 2.5 ps, which is the step's phase lag, not a change of the tank.

With the release two inverters after the strobe's tap (cells and bench of commit be741f9, ss, code 10, schematic, pre-layout, `signoff sim`), the six locked runs held and lost at the same codes, +0.815% and +0.865% on the high side and -0.976% and -1.030% on the low side, so lock_range_pct stays 0.815. The curve peaks at +54.5 and -157.4 degrees, does no work at +5.1 degrees (3.12 ps), leaves at most 2.75% of the swing on node A and predicts 0.841%. The first pulse of the sweep came at +134.2 degrees, so the sweep was repeated aimed. The bench took 2,697 CPU s on a loaded 8-core machine.

Earlier runs used the gated pattern and a looser judgement (two compared cycles after three settling cycles, with a 30 degree repeat). They are kept for the record.

| run | core and switches | code | held high | slipped high | held low | slipped low | lock_range_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| sign-off run of commit 90d621f | bank plates parked (commit 6434a54), 2 x 252 fins | 10 | +0.700% | +0.876% | -0.566% | -0.703% | 0.566 | 983 |
| final_ss2 | frozen, 2 x 252 fins | 10 | +0.432% | +0.545% | -0.565% | -0.702% | 0.432 | 586 |
| final_ss_w01 | frozen, 2 x 252 fins | 01 | +0.410% | +0.511% | -0.621% | -0.781% | 0.410 | 506 |
| ss_w11 | earlier, 2 x 110 fins | 11 | +0.377% | +0.448% | -0.244% | -0.309% | 0.244 | 695 |
| ss2, ss3 | earlier, 2 x 110 fins | 10 | +0.408% | +0.563% | -0.382% | -0.403% | 0.382 | about 830 |

All at ss, schematic. The sign-off run is a run of `.ci/run` on a clean clone, and the others were in /work/runs/inj. The parked plates take away the slow drift of the off bits, which widened both sides. The runs on the earlier core judged lock after one settling cycle, so their edges are less certain.

The same bench with `--gated`, with the cells and header of the sign-off run above, held +0.366% and lost +0.466% on the high side, and held -0.602% and lost -0.658% on the low side, in 1,534 CPU seconds (schematic, run folder /work/runs/inj/gated_ss). The high side's bracket stayed 0.1% wide after five runs. Its lost run at +0.466% did not slip but stayed within 3 degrees only from period 12, after the settling window. The stricter judgement halves the high side that the looser one gave on the same cells.

The gated pattern cannot reach 1.0%. A pulse can remove an error only up to the point where the tank flips to the other polarity, and the two flip points lie 180 degrees apart. The pulse after a skipped one sees two periods of drift, so the drifts per period that the two sides can hold add up to at most 90 degrees, and the smaller side is at most 45 degrees a period, 45 / (360 x 18) = 0.69%.

## Residuals for the tracker

| item | tt | ss | ff |
|---|---|---|---|
| sampler aperture (benches/sampler.sp, kit-inverter clock) | 9.4 ps | 12.2 ps | 7.0 ps |
| strobe lead at code 10 (benches/pulse_gen.sp, cells of commit be741f9) | 10.2 ps | 13.9 ps | 8.3 ps |
| sampler balances before the release (loop bench, steady dither) | 3.2 ps | 4.7 ps | 3.4 ps |
| offset taken in by the trim (benches/sampler_trim.sp, earlier cells) | 1 code | 1 code | half a code |

In the loop the sampler, clocked by pulse_gen's strobe, balances 1.3 to 1.7 ps sooner after its clock than the sampler deck's aperture gives. The balance lies close to where a pulse does no work, and the pattern spread is 0.88, 1.53 and 2.55 degrees at tt, ss and ff (loop runs in doc/loop.md). One trim code is about 6 mV, 0.8 ps at 4 GHz.
