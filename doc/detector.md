# Detector

This note is a proposal. Nothing in it is built or simulated. Its review is recorded in the design review (Detector review, findings 34 to 43, with the figures the note lacks listed after them). The most serious finding (34) is that the bridge holds the pulse width, an inverter delay, so the decision point follows that delay's drift with temperature and supply, and nothing corrects it in operation. Since the review, the pulse_gen deck at ss gave width code 10 at 20.2 ps at -40 C and 24.3 ps at 125 C (deck of commit 5b2c193, schematic), so the bridge moves by about 4 ps over temperature against the 0.5 ps allocated below, and the scheme fails as proposed. The scheme is to be revised against these findings before any cell is drawn.

With a pulse in every reference period, the frequency error shows only in the free-running tank before a pulse starts, because after a full collapse the crossing is set by the release. The detector therefore samples node A a fixed time ahead of the pulse's rising edge and carries that reading forward in angle to the null, the tank phase at which a pulse does no work (the free-running crossing 3.3 ps ahead of the release at ss, 4.5 GHz). sampler_a reads node A through lead_net, a passive phase-lead network whose lead equals the time from the sampling instant to the null, so its decision flips where a tank crossing at the null puts it. The tracker keeps the tank where the decisions balance. The lead is trimmed at start-up against a reading that balances only at zero drift, with one code per ratio and per tank polarity.

Nothing was simulated for this note. Its figures are from the schematic (pre-layout) as the injection document (Residuals for the tracker, Lock range) and the oscillator document (Operating point) give them, with their benches and runs named there. Figures marked as estimates are arithmetic on those.

## Circuit

| cell | change | size and devices |
|---|---|---|
| lead_net (new) | Per side, 2 fF from node A to x and a resistor from x to a virtual ground, one of eight branches. Four binary capacitors between x_p and x_n set the fine lead. A switch (zero) shorts x_p to x_n for the offset trim. x sits at the tank's common mode through 400 kOhm. | Each branch is 2R from x_p to x_n with its select switch at the midpoint, R about 7.5 to 88 kOhm nominal in steps of 1.42. Select switches 17 fins down to 2, each under 2% of its branch (one fin is about 5 kOhm, from the 252-fin inj_switch at 20 Ohm). Fine capacitors 0.05 to 0.38 fF differential, each split by a switch of 2 to 8 fins. zero 16 fins. 13 NMOS, 20 resistors, 10 capacitors. |
| pulse_gen | strobe_release and the hold mode go. strobe_angle comes from an ungated quarter-scale copy of the start stack (fire and en tied high) and its first inverter, then a NOR driver ended by late, so it leads the pulse's rise by the start path's last two stages less the delay of that driver. strobe_hold is taken after the gate latch and fires only with a pulse. | About 10 devices replace the 8 of strobe_release and the hold mode. |
| sampler | A fifth trim bit: bits 0 to 3 on side_p (0.065 to 0.52 fF), bit 4 on side_n (about 1.3 fF, PMOS pass), so the offset follows code minus 16, about 6 mV a code and 90 mV each way. | One device and one capacitor more. sampler_b ties its trim to code 16. |
| dorilo_ilcm | sampler_a on x, strobed by strobe_angle. hold becomes zero, and trim4, sel0 to sel7 and lead0 to lead3 are added. | About 17 MOS more in the loop deck. |
| logic | Trim states, the half-cycle slip, a pulse in each period after the trim, and a store of the offset code and 14 lead codes of 7 bits beside the stored band and fine codes. | The co-simulation wrapper needs a third output vector (a vector over 32 bits hangs the shim). |

The network's resistors and capacitors are the models' ideal elements, with no temperature coefficient, so its angle moves only with sampler_a's input capacitance (about 1 fF) and the switches' resistance. With C_tot about 3.6 fF at x, its output is 0.41 to 0.54 of V_A (estimate), 3 to 4 mV/ps at 4 GHz against 7.5 mV/ps on node A (one trim code of about 6 mV is 0.8 ps). It loads each side of node A with at most 2 fF and 16 uS, under 1% of gm at ss, and its kT/C noise is about 0.35 ps rms a reading (estimates).

## Timing

Between 50% points, in ps:

| | tt | ss | ff |
|---|---|---|---|
| sampler aperture (effective sample after its clock) | 9.4 | 12.2 | 7.0 |
| strobe_angle ahead of the pulse's rise (aperture and a 5 ps margin) | 14.4 | 17.2 | 12.0 |
| pulse width at code 10 (rise to release) | 16.3 | 24.3 | 11.2 |
| null ahead of the release | 2.5 | 3.3 | 2.6 |
| bridge, sampling instant to null (the lead) | 18.8 | 26.0 | 13.6 |
| lead at 3.0 / 4.5 GHz (degrees) | 20.3 / 30.5 | 28.1 / 42.1 | 14.7 / 22.0 |

strobe_angle fires at each reference edge, pulsed or skipped, one start-path delay after the edge less the lead above. The documents give no figure for that delay, and the pulse_gen bench will print it. The margin keeps sampler_a's window ahead of the collapse, which the network passes to x at once. The window's width is not in the documents either, so the detector bench sets the margin such that a reading does not change when its pulse is gated.

## Decision and tracker

pd_early is high when x_p lies above x_n at the sampling instant, which in a rising lock means the tank crosses ahead of the null. The tracker keeps decision_early = (pd_early == polarity), with the polarity read inside the last pulse before the reading: early lowers the fine code and late raises it. In the other polarity V_A, x and V_B all invert, so the product holds. Multiplying is right here because this reading inverts with the tank, which a reading of div_out does not. A reading is right while the tank lies within half a tank period of the decision point (111 ps at 4.5 GHz), beyond the correction curve's flip point.

The strobe of edge k reads the period from release k-1 to pulse k. Its decision settles after edge k, so the logic takes it at edge k+1, and the new code acts from release k+1 and is first read at edge k+2. The reading of edge k+1 ran on the old code, so a code acts one period after its decision (design review, finding 31). While acquiring and in the trim the tracker uses one reading in two and sees no stale one.

## Trim

The offset trim takes out sampler_a's voltage offset with both inputs held. The lead trim then puts the decision point on the null. With pulses on even edges only, a reading on an odd edge (R1) sees one period since a pulse, and the reading on the next even edge (R2), taken before its pulse starts, sees two. The fine code balances R1. The lead code moves only on pairs where the two disagree: R2 early with R1 late means the tank still gains over the second period, so the decision point lies ahead of the null and moves later, and the opposite pair moves it earlier. Both balance only when the tank neither gains nor loses over a period, where a pulse does no work, whatever the sampler's offset, the bridge or the RC corner.

| step | pulses | reading used | register that moves | reference cycles |
|---|---|---|---|---|
| offset | injection off, during the band search, zero high | each strobe | offset code, 5-bit successive approximation, then 32 one-code steps | 37, inside the search |
| pull-in | three pulses, then odd pulses skipped | R1 | fine, with the tracker's gear | about 20 |
| coarse lead | odd pulses skipped | R1 for fine, R2 against R1 for the trim | branch, one step at a time from a default read by ratio and searched band | 32 a step (the last 8 of 16 pairs counted), at most 2 steps |
| fine lead | as above | as above | fine lead, 4-bit successive approximation | 128 |
| settle | as above | each disagreeing pair | fine lead by one step, stored at the end | 64 |
| half-cycle slip | injection off, fine raised by 0.3% of f from the searched gain, then restored | none | none | round(167/N), 9 at N = 18 and 14 at N = 12 |
| other polarity | pull-in, fine lead and settle with the branch kept (sampler_b must show the other polarity, else the slip repeats) | as above | fine lead of that polarity | about 210 |
| operation | each period | each reading | fine | |

A ratio takes about 500 reference cycles (2 us) at its first start, and its two lead codes are stored with its band and fine codes for fast start, rate select and wake. The offset code is taken once a start-up. The band shows the RC corner, so the default branch leaves only the spread of the bridge and puts the decision point within about 7.5 ps of the null. The tank then moves at most 15 ps over a skip, 24 degrees at 4.5 GHz, and a branch step changes node A's load by up to 0.2 fF, 0.16% of f at ss or 21 degrees over a skip at N = 18 until the tracker follows (estimate). Together that is 45 degrees against an early peak of 54.6 degrees.

## Budget

dorilo architecture (Budgets) allows the detector 1 ps after the trim and 1 ps of drift, which with 1 ps of dither gives -38 dBc at 4 GHz against the specification's -35 dBc.

| after the trim | ps | basis |
|---|---|---|
| fine lead within one step of balance | 0.5 | 16 steps over 7 ps at 4.5 GHz (0.35 ps a step at 3 GHz) |
| pulsed and skipped readings differing by delta, which the trim takes in twice | 0.3 | allocation, delta at most 0.15 ps |
| sampler_a's load at a skipped edge against a pulsed one (strobe_hold fires only with a pulse) | 0.1 | estimate, about 30% of sampler_a's step reaches node A through the network |
| noise of the counted decisions | 0.1 | estimate |
| total | 1.0 | |

| drift from -40 to 125 C between trims | ps | basis |
|---|---|---|
| bridge: pulse width and strobe lead against the sampler's aperture | 0.5 | allocation (2.7, 1.9 and 3.7% of the bridge at tt, ss and ff), no figure in the documents |
| network: sampler input capacitance (4.9 ps per fF at ss, 4.5 GHz), a 30% change of any switch's resistance (under 0.1 ps) | 0.15 | estimate |
| sampler offset after the trim, in time | 0.15 | allocation, about 0.6 mV at x |
| null against the release | 0.2 | allocation, the corners give 2.5, 3.3 and 2.6 ps |
| total | 1.0 | |

The offset code covers 4 sigma for an input-referred sigma up to 22 mV. The input pair alone gives 14 mV (two devices of 10 mV), and the sampler bench measures the latch's share. The branches span a nominal R C_tot of 27 to 316 ps, which covers bridges of 13.6 to 26 ps at 3.0 to 4.5 GHz with R and C at 0.8 and 1.2. The fine span (7 ps at 4.5 GHz, 5.2 ps at 3 GHz) is at least one branch step (6.2 and 4.6 ps). In operation each period is injected, so the lock range is the single-pulse figure of the early side (0.826% at ss today).

The weakest point is the first drift row. The pulse width lies inside the bridge, its spread over the corners is 13.1 ps, and no document separates temperature from process or gives a delay of pulse_gen at both ends of the range. The detector meets its budget only if the bridge moves by under about 2% from -40 to 125 C at ss. strobe_release followed the sampler's aperture within 0.8 ps over the corners (decisions 2.9, 2.4 and 2.1 ps after the release while the aperture moved by 5.2 ps), but held no width inside its interval. The wider pulse of the note "Injection: the early side of the correction curve and the rail" (38.2 ps at ss) would lengthen the bridge to about 38 ps, need two more branches (about 5.3 and 3.7 kOhm) and leave 1.3% for the drift.

## Other ways

| way | time from reading to release | why not taken |
|---|---|---|
| V_A against a trimmed fraction of V_B | as chosen | The ratio V_B/V_A is sqrt(gm1 C_A / (gm2 C_B)). C_A/C_B is 63/72 at ss -40 C and 80/69 at 125 C (91/101 and 108/95 at tt), which moves the ratio by about 15% (12% at tt) and the decision point by 2.6 ps at ss and 42 degrees (1.9 ps at tt), more than the drift budget. The capacitances come from frequency shifts and are coarse, so the detector bench measures the ratio, and if it holds within 3% this way serves as well. |
| sampling flip-flop on div_out against the reference | out_buffer and divider against the reference path, plus a tank period to reach a crossing before the pulse | Two unlike paths of tens of ps, neither given in the documents. out_buffer's delay follows its input swing, which falls from 161 to 121 mV at ss from -40 to 125 C, and picking the edge by polarity puts a full-rate multiplexer in the path. |
| strobe one tank period ahead from a matched delay | 222 to 333 ps | 1 ps is 0.3 to 0.45% of the delay, which only a delay-locked loop would hold. |

## Figures still to measure

- A detector bench, not written yet: dorilo_osc with inj_switch, pulse_gen, lead_net and both samplers at tt, ss and ff, -40 and 125 C, ratios 12 and 18, both polarities. It prints the decision point against the null, delta, the bridge, the strobes against the reference edge and the ratio V_B/V_A, and serves as the short block bench at the corners that the loop decks do not run.
- The trim bench of finding 30 on transistors (both polarities, ratios 12 and 18, sampler offsets of both signs), and the sampler bench with the fifth bit (aperture, input capacitance, 30 seeds for the offset's sigma, the offset at -40 and 125 C).
- The injection bench at -40 and 125 C for the null, and with lead_net's load for the curve.

## Cases for review

- Null over temperature (ss, N = 18, trimmed at -40 C, run at 125 C). The lead (26.0 ps, 42.1 degrees) does not move, so the decision point moves with the bridge, the sampler's offset and the null (0.5, 0.15 and 0.2 ps allocated) and stays within 1 ps if the bench shows the bridge within 0.5 ps. The V_B fraction would add 2.6 ps.
- Trim sequence with 7 mV left at x (about 2 ps, rising polarity). The tracker first balances R1 with the tank gaining 2 ps a period (0.05% of f), R2 reads early in the pairs where R1 reads late, and the lead moves the decision point later by about four fine steps while the fine code follows. The decision point ends within 0.5 ps of the null.
- Both polarities. In the falling polarity the same 7 mV moves the decision point 2 ps the other way, so the two codes of a ratio lie about eight fine steps apart and the tracker's sign is unchanged. The slip at N = 18 turns the tank by 175 degrees in 9 periods.
- Ratios 12 and 18 at ss. The bridge is 26.0 ps in both, a lead of 28.1 and 42.1 degrees, and R C_tot is 99 and 39 ps, about 2.7 branches apart. The branch of ratio 18 used at ratio 12 would put the decision point 24 ps late, and the reverse 14 ps early, so each ratio keeps its codes.
- ss and ff. strobe_angle leads the pulse's rise by 17.2 and 12.0 ps, the bridge is 26.0 and 13.6 ps, and the lead at 4 GHz is 37.4 and 19.6 degrees. Their branches at a ratio lie 4.3 to 4.6 steps apart, and the default read by band starts each within two.
- Detuning at the edge of the lock range (about 1% at N = 18, after a step). A fast tank held at +0.8% gains 52 degrees a period and arrives near the early peak of the curve, tens of ps ahead of the decision point and inside half a tank period, so each reading says early and the fine code falls by one to two tracking steps a period with no pulse skipped. The range stays the single-pulse figure of the early side.
