# Jitter budget

We estimate the integrated jitter of dorilo at 4 GHz from 10 kHz to 100 MHz with benches/jitter.py, at each corner. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure below is an estimate from simulated sensitivities and device noise. All of them come from the schematic. No figure comes from a noiseless transient.

The specification's limit is 4 ps rms at the worst corner, with 3 ps as a stretch goal.

## Method

The bench first finds the band and fine code for 4 GHz from its own free runs of dorilo_osc with its real loads: inj_switch off, both samplers idle, out_buffer, and 1 fF for the divider's input. It then takes the steps below.

- **Impulse sensitivity.** One transient carries 42 charge kicks, 7 each on a_p, a_n, b_p, b_n and the two gm_cell rails. The kicks are 2 ps triangles 5 cycles apart, at phases spread by the golden ratio and of alternating sign. A tank kick carries 5% of the charge swing of a 40 fF node and a rail kick 0.5 fC. The zero crossings of V_A between kicks are fitted with one period and an offset for each segment, and the offset steps give the phase shift per unit charge h(x) in rad/C. Node A and node B are fitted with three harmonics (the n node is the p node half a cycle later), the rails with two.
- **Device noise at frozen phases.** The four tank nets and both rails are held at their values at 8 phases of a clean cycle, each through a noiseless 1 Ohm sense resistor. At each phase .noise gives every source's current into each held net, and into the sum of each pair of nets that some source reaches with at least 1% of the strongest source's power (default sparse solver, because KLU breaks .noise). The pair sums give the real cross-spectra, so a source that feeds two nets is counted with the right sign. The operating point of every phase starts from the transient's values of the inner nets, and a 10 GOhm shunt on every net gives the floating ones a dc path.
- **Phase noise.** The white phase-rate density is the mean over the phases of w'C w with w = h(x) of the held nets, taken at the carrier, so the noise modulation over the cycle is part of C. The flicker part of each source is the square of the phase mean of its signed transfer weighted by h, which is the dc value of its effective ISF. Then S_phi(f) = rate / (2 pi f)^2 and L(f) = S_phi / 2. With h = Gamma / q_max this is the ISF form L = Gamma_rms^2 (i_n^2 / df) / (2 q_max^2 dw^2) of Low Phase Noise Voltage-Controlled Oscillator Design, section 5.3.2, and using h avoids choosing a q_max for a two-node tank.
- **Realignment.** A second transient adds ref_buffer, pulse_gen (width code 10, one pulse in four skipped) and the strobed samplers. A first part measures the tank's mean frequency over a reference period with the strobes running, and the delay from reference edge to release. The realignment run then puts its first release on a crossing of the free-running tank, with the reference 0.3% off the mean frequency. The fraction beta of the phase error that one pulse removes is the slope of the offsets after against before the pulses. A beta above 1 means that the pulse overshoots. Both runs step at 2 ps, as the loop bench does, which resolves the 16 ps pulse and the fastest edges of pulse_gen; every transient of the bench shunts each node with 100 MOhm (see "Model bench: a repeated run leaves the model rows at tt without a sign-off figure").
- **Injection shaping.** The phase error is modelled once a cycle as e[k] = c[k] (e[k-1] + w[k]), with c = 1 - beta on pulsed cycles and 1 elsewhere. The time-averaged spectrum of this periodically time-varying system gives the high-pass on the free-running noise and the low-pass on the reference edge timing (gain 1.5 at dc with one pulse in four skipped).
- **Edges.** Each net of ref_buffer and pulse_gen that switches between the reference edge and the release, and each net of out_buffer that swings rail to rail, is frozen at its mid-rail crossing with every net of its block held. .noise gives the noise current into the switching net, and the operating point gives the current that charges it. Over the window w = (vdd / 2) / slope, white noise moves the edge by an rms of sqrt(S w / 2) / I, spread over half the edge rate, and flicker moves every edge by S_fl (w / I)^2 per hertz. Both estimates are conservative: every switching net of the reference path is summed, and the self-biased input stages of out_buffer, which sit at their trip points, have little net charging current.

The bench integrates 10 kHz to 100 MHz with power-law segments and prints jitter_ps and, by source, jitter_osc_ps, jitter_ref_ps and jitter_buffer_ps, with pn_1mhz_dbc (free-running L at 1 MHz), beta and cpu_s.

## Supply

The rails are fed from vreg, which rail_reg holds against vdd, so only the regulator's leak of supply noise becomes white frequency noise. Two more free runs at the chosen band and fine code, with the supply pin 5 mV below and 5 mV above the corner's vdd and everything else as in the search, give the pushing K in Hz/V. A supply density S_v then gives a free-running phase spectrum of K^2 S_v / f^2, which takes the same injection shaping as the oscillator's own noise before it is integrated. We take the supply noise at the core's supply pin as 10 nV/rtHz, white, for a quiet on-chip branch of vdd. Pushing is taken as flat up to 100 MHz, since the rails settle in about 0.2 ns.

The bench prints pushing_pct_per_mv, supply_ps_per_uv (integrated jitter for 1 uV/rtHz) and supply_jitter_ps (at 10 nV/rtHz). The supply is not part of jitter_ps, which keeps the meaning it has in the specification's row. The sum of both in power is printed on its own line as jitter_with_supply_ps. The two runs add about 30 CPU seconds, 3% of the bench at tt and ff and 4% at ss (commit 4817e3b).

## Results

The figures below are from benches/jitter.py at commit 512f6f8 on the leaf cells of commit dfbfcce (oscillator core of commit d840438, inj_switch of 2 x 252 fins), schematic, estimated. Every corner meets the specification's 4 ps and the 3 ps stretch goal. The worst corner is ss.

| corner | band | fine | f (GHz) | swing (V) | beta | L(1 MHz) free-running (dBc/Hz) | oscillator (ps) | reference path (ps) | out_buffer (ps) | total (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 477 | 3.9995 | 0.145 | 1.12 | -83.2 | 0.69 | 0.16 | 0.30 | 0.77 | 251 |
| ss | 5 | 117 | 4.0008 | 0.117 | 1.24 | -78.9 | 1.16 | 0.28 | 0.48 | 1.28 | 212 |
| ff | 34 | 462 | 3.9992 | 0.158 | 1.02 | -85.8 | 0.52 | 0.09 | 0.23 | 0.57 | 274 |

The oscillator dominates at every corner. With beta near 1 the realigned oscillator jitter is close to the random walk of the free-running phase over one reference period, or two after a skipped pulse. It follows the free-running noise, about 12% of jitter for each dB of L(1 MHz). An earlier version of the bench on the core before the redesign (commit 557e3ef, 0.12 V swing on about 40 fF) gave -73.7 dBc/Hz and 2.07 ps at tt, which set the swing and capacitance of the present core.

The reference path and out_buffer figures are upper estimates (see Method). The white noise of out_buffer reaches the band only through the sampling of its edges at 4 GHz, so about 5% of its edge variance falls between 10 kHz and 100 MHz.

Supply term from benches/jitter.py at commit ebdb9d8 on the leaf cells of that commit, at each corner's own temperature (schematic, estimated, run folders /work/runs/rail/CORNER/model):

| corner | band | fine | pushing (%/mV) | sensitivity (ps per uV/rtHz) | supply at 10 nV/rtHz (ps) | jitter_ps (ps) | jitter_with_supply_ps (ps) | CPU of the supply runs (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 489 | 0.2315 | 69.2 | 0.69 | 0.78 | 1.05 | 13.5 | 218.9 |
| ss | 5 | 118 | 0.2125 | 63.5 | 0.64 | 1.27 | 1.42 | 12.7 | 202.1 |
| ff | 34 | 496 | 0.2295 | 69.8 | 0.70 | 0.59 | 0.91 | 13.2 | 237.3 |

On the resistor feed, at 10 nV/rtHz the supply term was 0.64 to 0.70 ps, close to the whole budget without it at tt and ff and half of it at ss.

With the regulated feed (model bench at tt, ss and ff, commit 4817e3b, one bench at one corner, schematic, estimated; CPU on a loaded 8-core machine):

| corner | band | fine | pushing (%/mV) | sensitivity (ps per uV/rtHz) | supply at 10 nV/rtHz (ps) | jitter_ps (ps) | jitter_with_supply_ps (ps) | CPU of the supply runs (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 323 | 0.0051 | 1.526 | 0.015 | 0.793 | 0.793 | 30.4 | 967.1 |
| ss | 6 | 332 | 0.0080 | 2.396 | 0.024 | 1.215 | 1.215 | 32.3 | 762.7 |
| ff | 34 | 456 | 0.0043 | 1.321 | 0.013 | 0.595 | 0.595 | 31.7 | 1076.5 |

The supply term is now 0.013 to 0.024 ps at 10 nV/rtHz; at ss about 1.6 uV/rtHz of white supply noise would take jitter_with_supply_ps to the specification's 4 ps.

## Sources at tt

Share of the white phase-noise density by block (tt, same run):

| block | share (%) |
|---|---|
| gm_cell | 79.2 |
| neg_res | 15.1 |
| fine_dac | 3.8 |
| cap_bank | 1.6 |
| code resistors and other | 0.3 |
| out_buffer (input) | 0.0 |
| bias_cgm | 0.0 |
| samplers | 0.0 |
| inj_switch (open) | 0.0 |

The gm_cell inverters carry the tank's current and set the noise. The rails matter through their dc sensitivity (ISF dc value 0.0121 rad/fC on rail1 and 0.0077 rad/fC on rail2 at tt, against an rms of 0.0298 rad/fC on node A), so the fine DAC's resistors and switches add frequency noise. The loads (samplers, out_buffer's input, the open injection switch) add less than 0.2%.

## What the estimate leaves out

- The reference source itself, the logic and the tracker's code dither (deterministic, in the spur budget). The supply is a separate term (see Supply) and reaches the estimate only through the oscillator's pushing.
- Mismatch: the budget is for the nominal circuit.
- White noise is taken at its value at the carrier for every harmonic that folds onto the carrier. Sources behind the bank's capacitors are then counted high at dc and low at the harmonics.
- The flicker of a source is taken with one sign over the cycle, the sign of its strongest held net.
- Beta is the small-signal slope at the lock point, in one run. The amplitude recovery after a pulse, with its frequency shift, is included in it.

## Plot

doc/plots/phase_noise_tt.png shows L(f) by source at tt: free-running and shaped oscillator, reference path, out_buffer and total. It is generated by `python3 benches/jitter.py --plot doc/plots/phase_noise_tt.png` with the SIGNOFF_ variables of the tt corner set.
