# Injection

Once per reference period pulse_gen closes the inj_switch NMOS pair across node A for a few tens of picoseconds. V_A collapses while node B keeps its state, so the tank restarts from the release near a zero crossing. The logic skips one pulse in four, and in the skipped cycle sampler_a, clocked by strobe_release, reads whether the free-running crossing came early or late. sampler_b, clocked by strobe_hold inside the pulse, reads the sign of the frozen V_B, which gives the polarity.

The operating width code is 10 (w1 high, w0 low), and the logic drives it by default. Codes 00 and 01 leave more of the swing on node A and correct an early tank less. Code 11 freezes the tank longer and corrects a late tank less (table below).

| width code | tt | ss | ff |
|---|---|---|---|
| 00 | 6.3 ps | 9.2 ps | 4.4 ps |
| 01 | 9.5 ps | 14.4 ps | 6.4 ps |
| 10 | 12.5 ps | 19.6 ps | 8.3 ps |
| 11 | 15.6 ps | 24.7 ps | 10.1 ps |

Pulse widths from benches/pulse_gen.sp (schematic, run folder /work/runs/inj/pg). Both strobes end an RC delay after they rise (108 ps at tt, 148 ps at ss, 76 ps at ff), because an evaluating sampler loads the tank.

## Testbench

benches/injection.py drives dorilo_osc with inj_switch, pulse_gen and ref_buffer at ratio 18 (reference 250 MHz), with both samplers, out_buffer and a divider input as loads. The reference comes through 200 Ohm with 30 ps edges, and every logic input comes from a kit inverter. It runs in three steps:
- A free run of the band that holds 4.5 GHz, with the fine code stepped inside the run, measures the free-running frequency over whole reference periods with the reference running. It also gives the phase step that the strobes take from the tank at each reference edge.
- Sixteen single pulses on the free-running tank, a few nanoseconds apart and each placed for a chosen phase error, give the correction curve. The phase error is the free-running tank's phase at the release (the 50% point of the pulse's falling edge), positive when its rising crossing came first. The correction is judged from the settled tank just before the next pulse, carried back to the release, without the strobes' step. The curve repeats every 180 degrees and is written to correction_curve.csv in the run folder.
- Locked runs with the operating pattern (a pulse skipped after the first one and then one in four, gate high in the cycle before the skipped pulse) at detunings set by the fine code. Each run measures its own free-running frequency over one reference period before injection starts. A run holds lock when the phase of the skipped cycle and of the cycle after it repeats within 30 degrees one pattern period later. The search starts from the edge the curve predicts and stops once a held and a slipped detuning bracket the edge on each side.

The bench prints lock_range_pct (the smaller side), lock_range_high_pct and lock_range_low_pct (the largest detuning held), lost_high_pct and lost_low_pct (the smallest that slipped), the peak corrections, the no-work phase, the collapse and cpu_s. `--every-pulse` locks with a pulse in every cycle, `--width` sets another width code, and `--curve-only` stops after the curve.
