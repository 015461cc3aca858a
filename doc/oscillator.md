# Oscillator core

dorilo_osc is a gyrator-C active-inductor oscillator. Two gm_cell transconductors form the gyrator between node A and node B, neg_res cancels the loss on node A, and one cap_bank on each node sets the band. The gyrator's current comes from vreg, a regulated supply of about 0.6 V that rail_reg holds against vdd, through fine_dac: a fixed share to each gm_cell rail and a 10-bit switched-resistor DAC that adds conductance for fine tuning. bias_cgm makes the regulator's reference and the constant-gm current of its amplifier. The rails stay below 0.52 V at every corner.

We feed the rails from a stiff voltage through resistors because the tank needs a rail that holds its voltage when its current changes. After an injection pulse the tank draws less current for a few cycles, the rail rises by the missing charge over the rail's DC conductance, and the gyrator runs fast. A servo that held the rail current was built and measured (0.007% of f per mV of vdd), but it made the rail a high-impedance node, the early side of the correction curve fell, and the loop at ss no longer locked (see "Oscillator: servo rail feed built, not taken in"). A current source would do the same, and it has no room under the rail (see Stacking at 0.7 V). The regulator keeps the feed's conductance and takes vdd out of it: the frequency follows vdd by under 0.01% per mV instead of 0.23%.

## Cells

| cell | devices | size and reason |
|---|---|---|
| gm_cell | 4 main inverter devices, 8 common-mode inverter devices, rail capacitor | main 56 fins, common mode 45 fins (ratio 0.8 keeps the common-mode loop gain near 0.4), 280 fF on the rail |
| neg_res | cross-coupled inverters on rail2 | 42 fins, 0.75 of the main inverter, for about 0.12 V single-ended swing at 125 C |
| cap_bank | 22 fF fixed per side, 6 binary bits of 3.1 fF units, a resistor across each unit | series switch 2 fins a fF (Q above 30 at 4 GHz), plate holders half that, resistor 2 ns with its unit (parks an off bit's plates at the tank's common mode) |
| fine_dac | two fixed shares (an always-on PMOS and a resistor each), 10 bits of inverter, PMOS switch and two resistors | see Rail feed and fine DAC |
| rail_reg | two-stage error amplifier, 2048-fin PMOS pass device, 200 pF on vreg, divider | see Regulated supply and bias |
| bias_cgm | constant-gm core with its start-up, reference pair for vref, bias line | see Regulated supply and bias |

The core has 168 transistors (bias_cgm 54, rail_reg 18, fine_dac 32). The gyrator's gm follows the feed resistors, so the frequency still follows 1/(RC) over process.

## Rail feed and fine DAC

vreg feeds each rail through a fixed share, an always-on PMOS (gate at vss) in series with a resistor of about the same resistance: 82 fins and 104 Ohm to rail1, 102 fins and 83 Ohm to rail2, which also carries neg_res. Together they are about 210 Ohm to rail1 at tt 25 C, against 400 Ohm from vdd before, because the feed now drops about 0.1 V instead of 0.2 V. Bit k of the fine code closes a PMOS switch from vreg to a node with one resistor of 428 Ohm x 1023 / 2^k to each rail, so at full code the DAC adds 428 Ohm in parallel on each rail, and both rails move together. Each switch is scaled with its bit (1 to 395 fins) and stays at about 5% of its bit's resistance with vreg as gate drive. The code inverters stay on vdd, so an open switch sees its gate 65 to 135 mV above its source.

The PMOS half of each fixed share holds the fine span over temperature. Its resistance rises about 35% from -40 to 125 C while the resistors' does not, so at 125 C the DAC carries a larger share of the rail conductance, which makes up for the oscillator's smaller gain from current to frequency there. With resistors alone the span at 4 GHz narrowed by 18% of itself from -40 to 125 C; with the PMOS it moves by +0.6%, +2.1% and -1.3% of itself at tt, ss and ff (tuning bench with an ideal 0.60 V vreg, fine_dac of commit ca5b0f9, note "Oscillator: rail feed from the regulated supply"). A 10 mV offset on the rail1 PMOS moves f by 0.26%, which the band and fine search take in.

With the regulator in place of the ideal source, the tuning bench gives (schematic, pre-layout, bench of commit 934bc7d, cells of commit f1172c1):

| corner | bands read at both ends | span change from -40 to 125 C, band by band | smallest span at -40 / 125 C | bottom of band 63 at -40 / 125 C (GHz) | top of band 0 at -40 / 125 C (GHz) |
|---|---|---|---|---|---|
| tt | 21 | -0.7 to +1.4% of itself | 12.64 / 12.55% | 1.549 / 1.487 | 8.522 / 8.153 |
| ss | 16 | +1.4 to +3.2% of itself | 12.72 / 12.89% | 1.046 / 0.993 | 6.412 / 6.094 |
| ff | 22 | -3.3 to -1.1% of itself | 12.55 / 12.14% | 2.424 / 2.352 | 11.598 / 11.147 |

Every band's span stays within 3.5% of itself over temperature, so an overlap match learned at one end holds at the other.

## Regulated supply and bias

rail_reg compares vreg, divided by 0.577, with vref in a two-stage amplifier and drives a 2048-fin PMOS pass device from vdd. Its first stage has NMOS input stacks on ibias_n and PMOS stack loads; the second stage turns the first stage's output into the pull-down current of the pass gate through a 16-to-1 mirror, so the pass gate's pole stays above 1.5 GHz. 200 pF on vreg sets the dominant pole, and a 150 fF zero across the divider's upper resistor adds phase at the unity gain. With en (osc_en) low, the pass gate and the first stage are held at vdd.

bias_cgm is a beta multiplier: a diode stack of four 16-fin NMOS against a wide side of eight 1024-fin NMOS over R6 (2.7 kOhm), 32 times the diode in W/L, closed by PMOS mirrors of eight 256-fin devices in series over 3 kOhm. R6 carries n Vt ln(32), 97 mV at -40 C and 166 mV at 125 C, so the amplifier's tail, a copy of the core current, gives its input pair a gm that holds within 2% from -40 to 125 C at each corner. vref is V(R6) plus the source-gate voltage of a pair of PMOS diodes at twice the core current; the pair's voltage falls with temperature a little faster than V(R6) rises, so vref falls by 22 mV from -40 to 125 C and vreg by 35 mV, which moves the band plan's limiting ends the right way (more current at ss, -40 C, less at ff, 125 C). A start-up comparator releases a kick on the core's PMOS line once the core carries a third of its current, so the zero-current state never holds. With en low every line is held off.

Regulator bench (`make regulator`, outside CI, commit f1172c1, schematic, pre-layout): operating point with the least load (band 63, fine 0), the loop broken at the divider by a large inductor, the output impedance from a current into vreg up to 5 GHz, and vdd rejection at 10 kHz. The note "Bias: regulated feed supply" gives the largest and heavier loads, which change these figures little.

| condition | vref (V) | vreg (V) | unity gain (MHz) | phase margin (deg) | DC loop gain | output impedance, peak (Ohm) | dvreg/dvdd | input gm (mS) |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 0.3505 | 0.6088 | 191 | 50.5 | 161 | 5.12 | 0.0106 | 0.201 |
| tt 25 C | 0.3426 | 0.5957 | 180 | 52.3 | 120 | 5.19 | 0.0127 | 0.202 |
| tt 125 C | 0.3284 | 0.5739 | 122 | 69.1 | 37 | 5.89 | 0.0198 | 0.200 |
| ss -40 C | 0.3529 | 0.6127 | 146 | 54.6 | 114 | 5.21 | 0.0128 | 0.168 |
| ss 125 C | 0.3315 | 0.5786 | 91 | 72.8 | 30 | 6.33 | 0.0271 | 0.166 |
| ff -40 C | 0.3515 | 0.6107 | 256 | 45.6 | 161 | 5.18 | 0.0106 | 0.255 |
| ff 125 C | 0.3310 | 0.5788 | 174 | 63.7 | 39 | 5.46 | 0.0190 | 0.253 |

The input gm is read with the largest load. The oscillator moves by about 0.3 to 0.4% of f per mV of vreg, so the rejection above gives at most about 0.01% per mV of vdd (see Supply).

## Stacking at 0.7 V

At 0.665 V (ss, vdd 5% low) every block in the core had to be shaped around what one stack can hold.

- Transconductors. A gm_cell side is one NMOS and one PMOS in series between the rail and vss. At ss, -40 C a pair carries its current only with about 0.48 V across it, so the rails sit at 0.47 to 0.51 V and leave 0.15 to 0.19 V of the supply for everything above them. Inverter pairs, rather than a differential pair with a tail, need no third device in the stack, and the common-mode inverters replace a common-mode loop.
- Rail feed. A PMOS current source in 0.15 V would run in weak inversion, where a 10 mV offset moves its current by about 30%, and a cascode does not fit. The feed is therefore resistive: a fixed share and a DAC of conductances, whose switches are fully on with the whole of vreg as gate drive. What is left is split between the pass device and the feed. vreg sits at 0.61 V at -40 C, so at ss, -40 C and 0.660 V the pass device keeps 47 mV (regulator bench), and with vreg at 0.60 V the feed kept 88 mV above the highest rail (tuning bench with an ideal vreg).
- Tuning. The band is set by switched capacitors on the tank nodes and the fine code by conductance in the feed, so no tuning element takes headroom from the stack. A varactor would have needed a control voltage inside the rail.
- Bias. bias_cgm and rail_reg's amplifier sit across the whole supply, so their current-defining devices stack eight high to hold their ratios against vdd and still keep at least 129 mV.

Least voltage across each current-defining stack over tt, ss and ff at -40 and 125 C (and tt 25 C), with the largest load, from the regulator bench of commit f1172c1; the stacks include their degeneration resistor.

| element | least (mV) | where |
|---|---|---|
| core mirror output, eight PMOS over 3 kOhm | 340 | ss -40 C |
| core wide side, eight NMOS | 268 | ss 125 C |
| reference copy, four PMOS over 1.5 kOhm | 312 | ss -40 C |
| bias line copy, four PMOS over 3 kOhm | 325 | ss 125 C |
| amplifier tail (3 fins, about 4 uA a fin) | 129 | ss -40 C |
| amplifier input stacks | 236 | ss 125 C |
| amplifier loads, three PMOS | 158 | ff 125 C |
| pass device (not current-defining) | 52 (47 at vdd 0.660 V) | ss -40 C |

The core's resistor R6 carries its defining drop, n Vt ln(32), 97 mV at -40 C and 166 mV at 125 C. Every current-defining transistor is degenerated or runs out of weak inversion (the bias line and the tail at about 4 uA a fin). The core's diode stack, the amplifier's inputs and the reference pair run in weak inversion by design, since their currents are set by resistors.

## Operating point

Near 4 GHz, fine 512, with the tuning testbench's loads (inj_switch off, both samplers, out_buffer). C_A and C_B are taken from the frequency shift with 5 fF added to each node of A, then of B, and gm per side is 2 pi f sqrt(C_A C_B). Power is the core's alone. Figures are from the schematic, pre-layout (run folder /work/runs/osc/wip/op).

| condition | band | f (GHz) | single-ended swing A / B (mV) | rail1 / rail2 (V) | power (mW) | C_A / C_B (fF) | gm per side (mS) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 14 | 4.223 | 147 / 142 | 0.486 / 0.482 | 0.93 | 92 / 92 | 2.44 |
| tt -40 C | 15 | 3.989 | 160 / 153 | 0.491 / 0.489 | 0.91 | 91 / 101 | 2.39 |
| tt 125 C | 17 | 4.068 | 120 / 119 | 0.470 / 0.465 | 0.99 | 108 / 95 | 2.58 |
| ss -40 C | 4 | 4.074 | 161 / 155 | 0.484 / 0.482 | 0.62 | 63 / 72 | 1.72 |
| ss 125 C | 6 | 4.087 | 121 / 120 | 0.463 / 0.458 | 0.68 | 80 / 69 | 1.91 |
| ff -40 C | 35 | 4.019 | 160 / 152 | 0.501 / 0.498 | 1.35 | 127 / 136 | 3.33 |
| ff 125 C | 38 | 4.033 | 122 / 120 | 0.480 / 0.475 | 1.44 | 147 / 130 | 3.50 |

Against the first core (35 to 40 fF a node, 93 mV at tt and 48 mV at ss) the tank has about 2.4 times the capacitance, 1.6 times the swing at tt and 2.5 times at ss. The core draws about 0.9 mW at tt, well inside its 6 mW share. The current density is set by the rail limit at ss, -40 C, so a larger current would need a proportionally larger tank and injection switch, since the switch's conductance must follow gm2 to collapse V_A to 1%.

## Frequency against swing

The tank runs faster while its swing is small, which is what takes from the early side of the injection's correction curve. The tuning testbench measures it once per condition: it holds node A shorted through the inj_switch while the rails settle, kicks the tank, and reads the frequency of each half cycle against the single-ended swing as the tank grows. It prints the shift at 30% and 60% of the settled swing against the settled frequency (am_pm_30_pct, am_pm_60_pct), in the band that holds 4.5 GHz at ss and 4.0 GHz otherwise, for about 5 CPU seconds.

| condition | f (GHz) | swing (mV) | at 30% | at 60% |
|---|---|---|---|---|
| ss -40 C | 4.521 | 158 | +31.5% | +29.7% |
| ss 125 C | 4.518 | 118 | +18.1% | +13.6% |
| tt -40 C | 4.020 | 157 | +34.6% | +25.9% |
| tt 125 C | 4.018 | 116 | +17.6% | +12.4% |
| ff -40 C | 4.019 | 155 | +34.2% | +22.5% |
| ff 125 C | 4.018 | 115 | +16.3% | +11.3% |

Tuning bench of commit b8a212b at ss, tt and ff, wire_ff 0.15, on the cells of commit 2da63f2 (schematic, pre-layout). The shift comes from the rails: the inverters run near weak inversion, so they draw less current at a small swing, the rails rise, and every gm rises with them. With both rails held by ideal sources the tank runs 5.0% slow at 30% of its swing instead (ss 125 C, band 4). The tank grows from the kick to its full swing in three to five half cycles, so the figures are interpolated between few points. The note "Injection: the early side of the correction curve and the rail" gives the attempts on the correction curve.

## Band plan

Tuning testbench, one transient per band with the fine code stepped from 0 to 1023, schematic with the inj_switch, sampler and out_buffer cells as load, pre-layout (run folder /work/runs/tuning/r5, commit 797174d, wire_ff 0.15). No run of the twelve conditions stopped.

| condition | band 0, fine 0 / 1023 (GHz) | band 63, fine 0 / 1023 (GHz) | least overlap | rails (V) | headroom (mV) |
|---|---|---|---|---|---|
| ss -40 C | 4.656 / 5.425 | 0.863 / 1.011 | 59.4% | 0.472 to 0.496 | 169 |
| ss 125 C | 5.275 / 5.958 | 0.978 / 1.112 | 54.0% | 0.447 to 0.475 | 190 |
| tt -40 C | 6.811 / 7.962 | 1.412 / 1.659 | 77.0% | 0.479 to 0.504 | 196 |
| tt 125 C | 7.551 / 8.553 | 1.567 / 1.789 | 72.0% | 0.453 to 0.483 | 217 |
| ff -40 C | 9.994 / 11.675 | 2.386 / 2.806 | 86.6% | 0.488 to 0.515 | 220 |
| ff 125 C | 10.768 / 12.189 | 2.584 / 2.954 | 83.4% | 0.463 to 0.495 | 240 |

With the doubled wire load (wire_ff 0.30) the highest frequency falls by at most 2.3% (5.30 GHz at ss, -40 C), the lowest moves by under 0.1%, and the least overlap is 53.0% (ss, 125 C).

The plan spans about 1.4 to 8.6 GHz at tt, wider than 1.8 to 7.0 GHz, because temperature moves f by about 6% each way on top of the RC spread. The thinnest margins are the top at ss, -40 C (5.43 GHz against 4.5) and the bottom at ff, 125 C (2.58 GHz against 3.0). The bands that hold 4.5 GHz at ss are 1 to 3 (-40 C) and 3 and 4 (125 C), and those that hold 3.0 GHz at ff are 47 to 57 (-40 C) and 52 to 61 (125 C).

## Mismatch

Every transistor of the oscillator and its loads carried a 10 mV sigma threshold offset, drawn per device per instance path by the project's offset writer (so xgm1 and xgm2, and the two banks, differ). Every seed oscillated, none latched its common mode or ran near half frequency, and every seed reached 4.5 GHz at ss, -40 C in band 0 and 3.0 GHz at ff, 125 C in band 63 (schematic, pre-layout, run folder /work/runs/osc/wip/mm2).

| condition, band, fine | seeds | f (GHz) | without offsets | single-ended swing (mV) | highest rail (V) |
|---|---|---|---|---|---|
| tt 25 C, band 14, 512 | 1 to 10 | 4.008 to 4.625 | 4.223 | 135 to 155 | 0.494 |
| ss -40 C, band 0, 1023 | 1 to 10 | 5.304 to 6.152 | 5.593 | 148 to 169 | 0.502 |
| ff 125 C, band 63, 0 | 1 to 10 | 2.485 to 2.824 | 2.611 | 109 to 132 | 0.473 |

The worst seed at the bottom of ff, 125 C (2.82 GHz) leaves 6% against 3.0 GHz, the thinnest mismatch margin of the plan.

## Band changes

A bank bit that turns on settles within a few cycles. A bit that turns off leaves its plates at vss, and the resistor across each unit capacitor brings them to the tank's common mode with a time constant of 2 ns. At ss, 125 C and fine 567, f was 0.23% above its settled value 0.5 ns after the change from band 8 to 7 and 0.18% after the change from band 15 to 7 (both turn bit 3 off), against the re-band budget of 0.25% (benches/reband.sp, schematic, pre-layout, run folder /work/runs/tuning/reband, commit b0406be). The note "Oscillator: slow frequency drift after a bank bit turns off" records the runs.

The band changes just after a pulse, so the off bits must have settled to within 0.05% of f by the next pulse, 4 ns later. The re-band deck reads f over four cycles from 3.5 ns after the change, which straddle that pulse, and benches/reband.py runs it at ss, 125 C and at ff, -40 C. It starts from the operating point with osc_en high, so vreg has settled before the tank starts (`make reband`, schematic, pre-layout, commit 624929e, regulated feed):

| condition | change | bits | 0.5 ns after | at the next pulse |
|---|---|---|---|---|
| ss 125 C, fine 567 | band 8 to 7 | bit 3 off, bits 0 to 2 on | +0.138% | -0.0008% |
| ff -40 C, fine 512 | band 32 to 31 | bit 5 off, bits 0 to 4 on | -0.013% | -0.0012% |
| ff -40 C, fine 512 | band 48 to 47 | bit 4 off, bits 0 to 3 on | -0.013% | -0.0004% |

On the resistor feed (commit d790de2) the same cases gave +0.232%, -0.021% and -0.008% 0.5 ns after the change and +0.0009%, -0.0021% and -0.0009% at the next pulse.

Every change is within 0.05% at the next pulse.

## Start-up and enable

osc_en enables bias_cgm and rail_reg together; there is no other switch in the feed. The bias core starts within 5.6 to 12.3 ns of osc_en, and vreg comes within 0.5 mV of its final value 8.5 to 16 ns after osc_en (16 ns at ss, 125 C), because the core has a slow mode of about 1 ns and the regulator's start kicks charge into vref (note "Bias: vreg settles 11 to 16 ns after osc_en, not 3 ns"). The sequencer waits 256 reference cycles (1 us) for the bias before its first count, so the product has time to spare. The testbenches do not wait: every run starts from the DC operating point with osc_en high, the tank held apart by an initial condition on node A and released at t = 0, so the bias and vreg have settled before the tank starts. From there the benches measured how soon f holds (schematic, cells of commit af7c61e): in the tuning bench f is within 0.02% of its settled value in every window that starts 0.75 ns or more after the start when the run begins from the swing and common modes of the band before (tt, ss and ff at -40 and 125 C); in the injection bench's map deck at ss, 125 C, within 0.012% from 3.5 ns and 0.002% from 5.5 ns; and a fine step of half the range dips vreg by about 0.1 mV, which the regulator recovers over about 6 ns, so the injection map waits 4.5 ns after each step (doc/injection.md).

benches/startup.py measures how the bias comes up. It ramps the supply from 0 to the corner's vdd in 1 us, with bias_cgm on a supply source of its own, so that its current is read alone, and loaded by rail_reg. en comes from a kit inverter on the ramping supply. In the first case the inverter's input is held low, so en follows the supply. In the second the input falls 0.2 us after the ramp has ended, as the sequencer raises osc_en once the supply has settled. The bench runs the corner's temperature and -40 and 125 C itself, because each run is short, and prints startup_ns and enable_ns (the worst temperature), with the final bias current. A final current below 1 uA is a bias that never started, and a current that still moves by more than 1% over the last 200 ns has not settled; both fail the bench. The project rows bias_start (at most 1000 ns from the ramp) and bias_enable (at most 1024 ns from osc_en, the sequencer's wait) hold it in CI.

| corner | from the ramp at -40 / 25 / 125 C (ns) | from osc_en at -40 / 25 / 125 C (ns) | bias current at -40 / 25 / 125 C (uA) |
|---|---|---|---|
| tt | 601.6 / 624.5 / 660.7 | 10.3 / 8.9 / 6.6 | 58.8 / 74.8 / 99.5 |
| ss | 638.9 / not run / 706.7 | 12.3 / not run / 8.1 | 49.4 / not run / 83.2 |
| ff | 574.2 / not run / 630.4 | 8.6 / not run / 5.6 | 74.0 / not run / 125.7 |

Start-up bench through `signoff sim` at commit f1172c1 (schematic, pre-layout). The core follows the ramp and starts once the supply has passed about 0.45 V.

## Supply

The rail current is the feed conductance times the 0.1 V between vreg and the rails, and vreg follows vdd by only 0.011 to 0.027 of a step (regulator bench), so the frequency moves by under 0.01% per mV of vdd. benches/supply.py measures the pushing at each corner from three free runs of dorilo_osc at vdd - 5 mV, vdd and vdd + 5 mV, with the loads of the tuning testbench, in a band near 4 GHz at fine 512. The band comes from a map of up to three bands at the corner's vdd. Only the supply pin moves, because the codes and osc_en come from the logic. Every run has the same 4 ps maximum step and counts 16 whole periods, so the step's bias on the frequency cancels between them. The project row supply_pushing (at most 0.02% per mV) holds it in CI.

Supply bench through `signoff sim` at commit 0ef82ea (schematic, pre-layout, fine 512):

| corner | band | f (GHz) | pushing at -5 mV (%/mV) | pushing at +5 mV (%/mV) |
|---|---|---|---|---|
| tt 25 C | 16 | 3.9579 | 0.0050 | 0.0049 |
| ss 125 C | 6 | 4.0958 | 0.0085 | 0.0077 |
| ff -40 C | 34 | 4.0314 | 0.0042 | 0.0042 |

The row takes the larger side, so 0.0050, 0.0085 and 0.0042% per mV, against 0.02%.

The resistor feed from vdd moved f by 0.232, 0.216 and 0.230% per mV (commit e9650e0). The residue with an ideal vreg is -0.0002 to -0.0003% per mV (loads and device bodies on vdd), so the regulator's rejection sets the pushing. The jitter budget carries the supply as a separate term (see doc/jitter.md).
