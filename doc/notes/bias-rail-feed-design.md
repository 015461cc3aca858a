# Rail feed: reference and servo (draft for the oscillator document)

The gyrator's rail current is now set by a reference drop and a conductance, and no longer by vdd minus the rail voltage. bias_cgm makes a level that sits a fixed drop below vdd, and fine_dac holds the drop across its sense network (the fixed resistor and the 10-bit switched-resistor DAC) equal to it with a two-stage amplifier and a PMOS pass device. The rail current is therefore

I_rail = (R2 / R1) x Vgs(N1) x G(code),

where R1 and R2 are the reference resistors of bias_cgm, Vgs(N1) is the gate voltage of its reference device and G(code) the conductance of the sense network. The ratio R2 / R1 holds no absolute resistance, so the current follows 1 / res_scale through G, as the resistor feed did. rail2 is tied to rail1 through 10 Ohm inside fine_dac, so both gm cells and neg_res share one feed while the two rail nets stay apart for the testbenches that read or kick them.

Every figure below is from the schematic, pre-layout, in quick decks with the tuning testbench's loads (inj_switch off, both samplers, out_buffer). Settling is from commit d74eba5 (run folder /work/runs/bias2/e2). Supply pushing, the amplifier's gm, start-up and power are from commit 7a78b37 (run folder /work/runs/bias2), whose operating point the nulling resistor does not change. The band plan, fine DAC, headroom and mismatch tables are from commit 8aecdb7 (run folder /work/runs/bias/final) and were not rerun after the reference current, the amplifier and the NMOS bias line changed. At fine 512 near 4 GHz the new cells give the same frequency as commit eb14e74 within 0.02% at tt 25 C, ss -40 C, ss 125 C and ff -40 C (settling runs below). Frequencies in the older tables are measured over 8 cycles after at least 10 ns.

## Cells

| cell | devices | role |
|---|---|---|
| bias_cgm | 29 transistors, 10 resistors, 2 capacitors | Vgs/R reference with start-up, the reference level on ibias_p, a constant-gm core with start-up, the NMOS bias line on ibias_n |
| fine_dac | 49 transistors, 15 resistors, 2 capacitors | sense network (105 Ohm fixed, 10 bits to 508 Ohm full scale), 3200-fin pass device, two-stage error amplifier, 10 Ohm rail tie |

| port | cell | carries |
|---|---|---|
| en | bias_cgm | osc_en; low turns every branch off |
| ibias_p | bias_cgm out, fine_dac in | the reference level, vdd minus about 0.1 to 0.12 V; a high-impedance node loaded only by gates |
| ibias_n | bias_cgm out, fine_dac in | gate line of a degenerated NMOS diode stack carrying a copy of the constant-gm core's current (about 10 uA at tt); sets the amplifier's tail and second-stage currents only |
| en | fine_dac | osc_en; low pulls the pass device's gate and the first-stage output to vdd |

The core grew from 99 to 142 transistors (bias_cgm from 4 to 29, fine_dac from 31 to 49).

## Reference

N1 (two 32-fin devices in series) and R1 (7.5 kOhm) form a Vgs/R loop closed by the 1024-fin follower N2. N2's drain current, about 40 uA at tt, is exactly the current of R1, and it flows from vdd through R2 (2.875 kOhm), so the reference level carries no mirror error. The current is four times that of the first draft at the same current density, so the reference drop is unchanged while R2 and its 25 fF to vdd settle within about 0.1 ns. A PMOS mirror, set by N16, a copy of the follower into its own 30 kOhm, feeds N1 with about the reference current. Its error moves Vgs(N1) only with the logarithm of the current. The reference device runs near 1.2 uA a fin, close to where its Vgs does not move with temperature, so the reference drop falls from 119 mV at -40 C to 103 mV at 125 C (tt). The rail current is not taken from the constant-gm core, because that current rises with absolute temperature (see "Bias: a constant-gm current would move the band plan with temperature").

The start-up device N9 lifts the follower's gate while the loop is at zero current. N8 turns it off once the reference node rises. Its pull-up is a 50 kOhm resistor from en, so a disabled cell draws nothing there and the reference starts within about 0.3 ns of osc_en.

## Constant-gm core

A beta multiplier sets the amplifier's currents. Its diode N20 is a stack of four 8-fin NMOS and its wide side N22 a stack of two 128-fin NMOS (32 times the diode's W/L) over R6 (14 kOhm). A PMOS mirror of 8-fin devices, each over 3 kOhm, closes the loop. Both NMOS sides run in weak inversion, like the amplifier's inputs, so the core current is close to n kT/q ln(32) / R6 and the amplifier's gm follows 1 / R6 and not the temperature. N5, a copy of the mirror over its own 3 kOhm, feeds the NMOS diode stack of ibias_n. The start-up device N29 draws the PMOS line low while the core sits at zero current, and N28 turns it off once the diode's gate rises. Its pull-up is 200 kOhm from en. With en low, N26 and N27 hold both lines off. The figures below are taken at the end of a start-up ramp with the stand-in rail loads (run folder /work/runs/bias2/g1/c, the same cells as commit 7a78b37).

| condition | core current (uA) | drop across R6 (mV) | wide side, drain to R6 (mV) | amplifier tail (uA) |
|---|---|---|---|---|
| tt 25 C | 10.2 | 142 | 248 | 42 |
| tt -40 C | 8.0 | 113 | 264 | 34 |
| tt 125 C | 13.5 | 189 | 223 | 56 |
| ss -40 C | 6.7 | 112 | 228 | 27 |
| ss 125 C | 11.1 | 187 | 186 | 45 |
| ff -40 C | 10.3 | 115 | 296 | 44 |
| ff 125 C | 17.3 | 194 | 250 | 74 |

The gm of the amplifier's input device next to the tail (N5 of fine_dac) and of the second stage (N15) at the end of a start-up ramp, with the stand-in rail loads and the largest code:

| condition | input gm, core (mS) | second stage gm, core (mS) | input gm, Vgs/R line (mS) |
|---|---|---|---|
| tt 25 C | 0.614 | 2.70 | 0.592 |
| tt -40 C | 0.617 | 2.74 | 0.700 |
| tt 125 C | 0.615 | 2.67 | 0.473 |
| ss -40 C | 0.496 | 2.19 | 0.580 |
| ss 125 C | 0.495 | 2.14 | 0.393 |
| ff -40 C | 0.799 | 3.59 | 0.876 |
| ff 125 C | 0.790 | 3.49 | 0.596 |

With the constant-gm core, the input gm is the same within 1.2% from -40 to 125 C at each process corner and moves with 1 / res_scale between corners (0.50 mS at ss, 0.80 mS at ff). With the Vgs/R line it fell by a third from -40 to 125 C and spread from 0.39 to 0.88 mS (run folder /work/runs/bias2/g1/gm_d3t).

## Servo

The amplifier compares x (the sense network's bottom) with the reference level. Its inputs are stacks of four 256-fin NMOS, so each device draws its own offset, and its loads are stacks of two 128-fin PMOS. Both run in weak inversion to leave the input stack about 0.11 V at ss, -40 C. The tail carries four times the ibias_n line (about 40 uA at tt). The second stage is a PMOS common source into an NMOS sink of about 80 uA at tt, with 35 fF of Miller compensation in series with a 2.5 kOhm nulling resistor, and drives the pass device. The loop held x within 0.2 mV of the reference level at every corner and temperature below, and within 0.1 mV with the largest code at ss, -40 C and vdd 5 mV low, where the pass device had 24 mV left.

## Results

### Supply pushing

Band near 4 GHz, fine 512, vdd stepped by 5 mV either side of the corner's supply.

| condition | band | f (GHz) | pushing (% of f per mV) |
|---|---|---|---|
| tt 25 C | 14 | 3.833 | 0.0067 |
| ss 125 C | 6 | 3.789 | 0.0062 |
| ss -40 C | 6 | 4.016 | 0.0083 |
| ff -40 C | 30 | 3.770 | 0.0073 |

These are from run folder /work/runs/bias2/f1/push. Commit 8aecdb7 gave 0.0067, 0.0062, 0.0115 and 0.0073. The resistor feed gave 0.23% a millivolt at tt and 0.226% at ff, -40 C.

### Band plan

| condition | band 0, fine 0 / 1023 (GHz) | band 63, fine 0 / 1023 (GHz) | rails (V) |
|---|---|---|---|
| ss -40 C | 5.274 / 6.075 | 0.960 / 1.112 | 0.488 to 0.515 |
| ss 125 C | 5.005 / 5.654 | 0.920 / 1.047 | 0.436 to 0.465 |
| tt -40 C | 6.741 / 7.764 | 1.363 / 1.582 | 0.479 to 0.504 |
| tt 125 C | 6.369 / 7.194 | 1.301 / 1.482 | 0.421 to 0.449 |
| ff -40 C | 8.968 / 10.305 | 2.079 / 2.412 | 0.476 to 0.501 |
| ff 125 C | 8.442 / 9.515 | 1.981 / 2.255 | 0.417 to 0.444 |

The lowest top is 5.65 GHz (ss, 125 C), 26% above 4.5 GHz, and the highest bottom is 2.08 GHz (ff, -40 C), 31% below 3.0 GHz. The resistor feed had 5.43 GHz and 2.58 GHz. The split between the two ends was set for equal margins under mismatch (see Mismatch). Temperature now moves band 0 by 5 to 8% and band 63 by 4 to 6%, with f falling at 125 C. The overlap between adjacent bands was not measured here; it needs the tuning testbench's run over every band.

### Fine DAC

Band near 4 GHz. The LSB is the mean over the first 64 codes from fine 0.

| condition | band | span (% of f at fine 0) | LSB at fine 0 |
|---|---|---|---|
| ss -40 C | 6 | 15.49 | 0.0155% |
| ss 125 C | 6 | 13.34 | 0.0136% |
| tt -40 C | 14 | 15.73 | 0.0158% |
| tt 125 C | 14 | 13.55 | 0.0137% |
| ff -40 C | 30 | 15.79 | 0.0158% |
| ff 125 C | 30 | 13.66 | 0.0138% |

The step from fine 511 to 512 at tt, band 14 is 0.0085% of f, against a mean LSB of about 0.015% there. The DAC is a resistor DAC switched from vdd, so it stays monotonic by construction. The span narrows by 13.5 to 14% of itself from -40 to 125 C, because the oscillator's gain from current to frequency falls with temperature while the DAC's share of the current does not change.

### Headroom

Smallest voltage across each current-defining element over the six corner and temperature points, at fine 512 near 4 GHz and at band 0, fine 1023 with vdd 5 mV low.

| element | least (mV) | where |
|---|---|---|
| sense network (vdd to x) | 101.6 | ff 125 C |
| R2, reference drop | 101.7 | ff 125 C |
| R1 (Vgs of N1) | 265 | ff 125 C |
| N1 stack, drain to vss | 350 | ff 125 C |
| PMOS stack feeding N1 | 129 | ss -40 C |
| N2 follower, drain to source | 219 | ss -40 C |
| PMOS stack of the NMOS line | 207 | ss -40 C |
| pass device, x to rail1 | 23.9 | ss -40 C, band 0, fine 1023, vdd 0.660 V |

The pass device is not current-defining; it is the element that runs out first. The rows above are from commit 8aecdb7. The constant-gm core keeps at least 112 mV across R6 and 186 mV across its wide side at every corner and temperature (see Constant-gm core). With the core, the degeneration of the NMOS line (R3) carries 40 to 72 mV and that of the tail 40 to 74 mV; they set only the amplifier's currents, and the core's own resistor defines them.

### Mismatch

Every transistor of the oscillator, its loads and the feed carried a 10 mV sigma threshold offset from the project's offset writer, seeds 1 to 10 (run folder /work/runs/bias/final/mm). Every seed oscillated.

| condition, band, fine | f without offsets (GHz) | seeds (GHz) | drop across the sense network (mV) | amplifier error x minus reference (mV) |
|---|---|---|---|---|
| tt 25 C, band 14, 512 | 3.833 | 3.265 to 4.981 | 100.9 to 140.2 | -22.0 to 6.1 |
| ss -40 C, band 0, 1023 | 6.075 | 5.259 to 7.129 | 110.2 to 138.5 | -8.3 to 5.8 |
| ss 125 C, band 0, 1023 | 5.654 | 4.869 to 7.118 | | |
| ff -40 C, band 63, 0 | 2.079 | 1.756 to 2.791 | | |
| ff 125 C, band 63, 0 | 1.981 | 1.655 to 2.621 | 88.5 to 128.7 | -22.2 to 6.2 |

The rail current spreads by about -11% to +23% over these seeds at tt (the drop across the sense network against its 113.6 mV without offsets), and most of it is the amplifier's offset against a drop of about 0.11 V. With the resistor feed, seeds 1 to 10 moved f at tt by -5% to +10% (doc/oscillator.md). Every seed reached 4.5 GHz and 3.0 GHz at the four extremes. The top keeps 17% at ss, -40 C and 8.2% at ss, 125 C, and the bottom keeps 7.5% at ff, -40 C and 14% at ff, 125 C (seeds 6 and 8 are the worst). Before the fixed share went from 96 to 105 Ohm (commit f98ce89) the bottom at ff, -40 C kept only 0.9%, so the current was lowered until both ends kept about 8%. Under mismatch the drop across the sense network fell to 88.5 mV for one seed at ff, 125 C, below the 100 mV of headroom required at the nominal corners.

### Start-up and power

With vdd ramped from 0 to its corner value in 1 us and en tied to vdd (bias_cgm and fine_dac alone, the rails loaded by 380 Ohm and 560 fF each), the reference current came within 5% of its final value at 0.64 to 0.83 us and the rail current within 0.01 us after it, at tt, ss and ff, -40 and 125 C (run folder /work/runs/bias2/f1/startup). The constant-gm core's current came within 5% at 0.81 to 0.86 us at the same points and at tt 25 C (run folder /work/runs/bias2/g1/c). The reference follows the ramp from about 0.45 to 0.55 V of supply, so it has started before the ramp ends.

| item | tt 25 C |
|---|---|
| core, bias and feed, band 14, fine 512 | 0.95 mW (commit 8aecdb7, not rerun) |
| bias and amplifier alone | 0.19 mW (274 uA; 124 uA at commit 8aecdb7) |
| disabled, en low | 0.8 uA (21.9 uA at ss, 125 C and 40.9 uA at ff, 125 C, mostly pass-device leakage into the stand-in load) |

### Settling

Time from osc_en, and from each fine step, until f stays within 0.02% of its final value. f is read over two cycles from the zero crossings of a_p minus a_n (trap, 2 ps step), the final value is the mean over the last 2 ns before the next event, and events are 10 ns apart: osc_en with fine 511, then 511 to 512, 512 to 513, 513 to 545, 545 to 0 and 0 to 1023, each with a 25 ps edge. Band 14 at tt, 6 at ss and 30 at ff.

Times in ns; run folders /work/runs/bias2/base, /work/runs/bias2/f1_settle and /work/runs/bias2/e2 (commit d74eba5).

| condition | cells | osc_en | 511 to 512 | 512 to 513 | 513 to 545 | 545 to 0 | 0 to 1023 |
|---|---|---|---|---|---|---|---|
| tt 25 C | commit eb14e74 | over 10 | not settled before | 0.11 | 0.80 | 1.81 | 2.42 |
| tt 25 C | commit 7a78b37 | 2.30 | 0.70 | 0.08 | 0.51 | 0.94 | 1.65 |
| tt 25 C | commit d74eba5 | 1.74 | 0.65 | 0.04 | 0.20 | 0.61 | 0.64 |
| ss 125 C | commit eb14e74 | over 10 | not settled before | 0.13 | 0.94 | 2.65 | 3.00 |
| ss 125 C | commit 7a78b37 | 3.44 | 1.13 | 0.10 | 0.39 | 1.50 | 1.47 |
| ss 125 C | commit d74eba5 | 3.65 | 0.56 | 0.05 | 0.34 | 1.16 | 1.18 |
| ss -40 C | commit eb14e74 | over 10 | not settled before | 0.21 | 0.91 | 1.93 | 3.75 |
| ss -40 C | commit 7a78b37 | 2.92 | 0.69 | 0.14 | 0.34 | 1.59 | 1.58 |
| ss -40 C | commit d74eba5 | 2.38 | 0.39 | 0.10 | 0.30 | 0.74 | 1.07 |
| ff -40 C | commit eb14e74 | 6.73 | 0.76 | 0.04 | 0.11 | 0.99 | 1.39 |
| ff -40 C | commit 7a78b37 | 3.01 | 0.22 | 0.03 | 0.10 | 1.27 | 1.13 |
| ff -40 C | commit d74eba5 | 1.39 | 0.19 | 0.01 | 0.08 | 0.39 | 0.87 |

The steps of 1 and 32 LSB, which the loop's tracker makes once a reference period, settle within 0.34 ns at every corner. The step from 511 to 512 takes up to 0.65 ns, and the steps 545 to 0 and 0 to 1023 up to 1.2 ns (ss 125 C), against the 0.5 ns aimed at and the tuning testbench's 0.3 ns plus one cycle. osc_en settles in 1.4 to 1.7 ns at ff -40 C and tt, 2.4 ns at ss -40 C and 3.7 ns at ss 125 C, against 1.5 ns. With an ideal current source in place of the feed, a step of 20% settled in 0.18 ns and osc_en in 1.0 ns at tt (run folder /work/runs/bias2/ideal), so the remaining time belongs to the servo, which rang with a period of about 0.8 ns before the nulling resistor (see "Bias: fine steps settle in 1 to 2 ns with the servo feed"). Until that is fixed, the tuning testbench needs about 4 ns plus two cycles after osc_en and 1.3 ns plus one cycle after a fine step. The loop testbench's 1 ns holds for steps up to 32 LSB and for 511 to 512.

After a 5 mV step of vdd at tt, ss, -40 C and ff, -40 C, x stayed within the oscillation's ripple of about 4 mV around the reference level, with no growing or ringing error (commit 0de8ad4, run folder /work/runs/bias/final/step). The loop's phase margin was not measured with an AC run.

## Open items

- The fine span changes by 13 to 14% of itself between -40 and 125 C, against 3.5%.
- The amplifier's offset dominates the rail-current spread under mismatch; the worst of 10 seeds leaves about 8% at both ends of the plan, against 6% for the resistor feed.
- The settling after osc_en (up to 3.7 ns at ss 125 C) and after large fine steps (up to 1.2 ns) misses 1.5 ns and 0.5 ns; the tuning testbench must allow for it.
- The span's change with temperature was not worked on in this pass.
- The loop's phase margin has not been measured with an AC run.
- The band plan, fine DAC, headroom and mismatch tables have not been rerun on the cells of commit 7a78b37.
- The pass device keeps only 24 mV at ss, -40 C with the largest code and vdd 5 mV low.
