# Rail feed: reference and servo (draft for the oscillator document)

The gyrator's rail current is now set by a reference drop and a conductance, and no longer by vdd minus the rail voltage. bias_cgm makes a level that sits a fixed drop below vdd, and fine_dac holds the drop across its sense network (the fixed resistor and the 10-bit switched-resistor DAC) equal to it with a two-stage amplifier and a PMOS pass device. The rail current is therefore

I_rail = (R2 / R1) x Vgs(N1) x G(code),

where R1 and R2 are the reference resistors of bias_cgm, Vgs(N1) is the gate voltage of its reference device and G(code) the conductance of the sense network. The ratio R2 / R1 holds no absolute resistance, so the current follows 1 / res_scale through G, as the resistor feed did. rail2 is tied to rail1 through 10 Ohm inside fine_dac, so both gm cells and neg_res share one feed while the two rail nets stay apart for the testbenches that read or kick them.

Every figure below is from the schematic, pre-layout, in quick decks with the tuning testbench's loads (inj_switch off, both samplers, out_buffer), run folder /work/runs/bias/final, commit 8aecdb7, unless a row names another folder. Frequencies are measured over 8 cycles after at least 10 ns (see Enable).

## Cells

| cell | devices | role |
|---|---|---|
| bias_cgm | 18 transistors, 5 resistors, 2 capacitors | Vgs/R reference with start-up, the reference level on ibias_p, the NMOS bias line on ibias_n |
| fine_dac | 49 transistors, 14 resistors, 2 capacitors | sense network (105 Ohm fixed, 10 bits to 508 Ohm full scale), 3200-fin pass device, two-stage error amplifier, 10 Ohm rail tie |

| port | cell | carries |
|---|---|---|
| en | bias_cgm | osc_en; low turns every branch off |
| ibias_p | bias_cgm out, fine_dac in | the reference level, vdd minus about 0.1 to 0.12 V; a high-impedance node loaded only by gates |
| ibias_n | bias_cgm out, fine_dac in | gate line of a degenerated NMOS diode stack at about 20 uA; sets the amplifier's tail and second-stage currents only |
| en | fine_dac | osc_en; low pulls the pass device's gate and the first-stage output to vdd |

The core grew from 99 to 131 transistors (bias_cgm from 4 to 18, fine_dac from 31 to 49).

## Reference

N1 (two 8-fin devices in series) and R1 (30 kOhm) form a Vgs/R loop closed by the 256-fin follower N2. N2's drain current is exactly the current of R1, and it flows from vdd through R2 (11.5 kOhm), so the reference level carries no mirror error. A PMOS mirror, set by N16, a copy of the follower into its own 30 kOhm, feeds N1 with about the reference current. Its error moves Vgs(N1) only with the logarithm of the current. The reference device runs near 1.2 uA a fin, close to where its Vgs does not move with temperature, so the reference drop falls from 119 mV at -40 C to 103 mV at 125 C (tt). A constant-gm core was considered and not used, because its current rises with absolute temperature (see "Bias: a constant-gm current would move the band plan with temperature").

The start-up device N9 lifts the follower's gate while the loop is at zero current. N8 turns it off once the reference node rises. Its pull-up is a 1 MOhm resistor from en, so a disabled cell draws nothing there.

## Servo

The amplifier compares x (the sense network's bottom) with the reference level. Its inputs are stacks of four 128-fin NMOS, so each device draws its own offset, and its loads are stacks of two 64-fin PMOS. Both run in weak inversion to leave the input stack about 0.11 V at ss, -40 C. The second stage is a PMOS common source into an NMOS sink, with 100 fF of Miller compensation, and drives the pass device. The loop held x within 0.2 mV of the reference level at every corner and temperature below, and within 0.1 mV with the largest code at ss, -40 C and vdd 5 mV low, where the pass device had 24 mV left.

## Results

### Supply pushing

Band near 4 GHz, fine 512, vdd stepped by 5 mV either side of the corner's supply.

| condition | band | f (GHz) | pushing (% of f per mV) |
|---|---|---|---|
| tt 25 C | 14 | 3.833 | 0.0067 |
| ss 125 C | 6 | 3.787 | 0.0062 |
| ss -40 C | 6 | 4.010 | 0.0115 |
| ff -40 C | 30 | 3.769 | 0.0073 |

The resistor feed gave 0.23% a millivolt at tt and 0.226% at ff, -40 C.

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

The pass device is not current-defining; it is the element that runs out first. The degeneration of the NMOS line (R3) and of the tail carry 93 to 96 mV; they set only the amplifier's currents.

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

With vdd ramped from 0 to its corner value in 1 us and en tied to vdd (bias_cgm and fine_dac alone, the rails loaded by 380 Ohm and 560 fF each), the reference current came within 5% of its final value at 0.61 to 0.83 us and the rail current within 0.01 us after it, at tt, ss and ff, -40 and 125 C. The reference follows the ramp from about 0.45 to 0.55 V of supply, so it has started before the ramp ends (run folder /work/runs/bias/final/startup).

| item | tt 25 C |
|---|---|
| core, bias and feed, band 14, fine 512 | 0.95 mW |
| bias and amplifier alone | 0.087 mW (124 uA) |
| disabled, en low | 0.6 uA (18.6 uA at ss, 125 C and 34 uA at ff, 125 C, mostly pass-device leakage into the stand-in load) |

### Enable

The rails take longer to settle after osc_en than they did with the resistor feed: 90% of their voltage after about 3 ns at tt and 4 ns at ss, -40 C, and within 5 mV after about 6 and 10 ns (see "Bias: rails settle slowly after osc_en"). After a 5 mV step of vdd at tt, ss, -40 C and ff, -40 C, x stayed within the oscillation's ripple of about 4 mV around the reference level, with no growing or ringing error (commit 0de8ad4, run folder /work/runs/bias/final/step). The loop's phase margin was not measured with an AC run.

## Open items

- The fine span changes by 13 to 14% of itself between -40 and 125 C, against 3.5%.
- The amplifier's offset dominates the rail-current spread under mismatch; the worst of 10 seeds leaves about 8% at both ends of the plan, against 6% for the resistor feed.
- The settling after osc_en is about ten times slower than before; the tuning and loop testbenches must allow for it.
- The pass device keeps only 24 mV at ss, -40 C with the largest code and vdd 5 mV low.
