# dorilo

dorilo is an injection-locked clock multiplier for the forwarded clock of a die-to-die parallel link. It multiplies a 250 MHz reference by N = 12 to 18 to give 3.0 to 4.5 GHz in 250 MHz steps. It is a pre-layout design on the ASAP7 predictive FinFET kit, with LVT devices at 0.7 V +-5% from -40 to 125 C.

The oscillator has no coil. Its resonator is a floating gyrator-C active inductor: two pseudo-differential inverter transconductors in a loop with the capacitance of the inner node B, so node A sees L = C_B/(gm1 gm2). A cross-coupled pair on A cancels the loss, a switched capacitor bank on A and B sets the band, and a 10-bit switched-resistor DAC on the transconductors' rails tunes finely. The rails are fed through resistors from a regulated 0.6 V supply, which a regulator biased by a constant-gm core holds against vdd, so the tank sees a stiff rail and the frequency follows vdd by under 0.01% per mV. Once per reference period a narrow pulse shorts node A while node B holds its state, so the tank restarts from a zero crossing at the release of the pulse. One pulse in four is skipped once locked (every other one while the tracker acquires); in a skipped cycle a sampler strobed a few picoseconds ahead of the release edge, where a pulse does no work, tells whether the free-running tank came early or late, and the logic steers the fine code. A second sampler reads the sign of V_B inside the pulse, because the tank may lock with either polarity.

The lock range is judged with a pulse in every period, the pattern of the detector that will read the error in an injected cycle; until that detector is built, the loop itself still skips one pulse in four. The supply bench prints the pushing at every corner, and the jitter budget carries the supply as a separate term.

```
ref_in -> ref_buffer --clk_ref--> pulse_gen --pulse--> inj_switch (across node A)
                 |                  |  \--strobe_release--> sampler_a (sign of V_A) --pd_early----+
                 |                  |  \--strobe_hold-----> sampler_b (sign of V_B) --pd_polarity-+
                 |                  |                                                             |
                 +--> logic (SystemVerilog: sequencer, tracker, lock) <------------------------------+
                          | band, fine, inj_en, gate, width, trim, hold, osc_en, div_p, div_s, div_sync
                          v            (through kit cells)
        dorilo_osc: node A <-> gm_cell x2 <-> node B, neg_res on A, cap_bank on A and B,
                    fine_dac on the gm rails, fed from rail_reg (vreg), bias_cgm
                          |
                          +--> out_buffer --> clk_out --> dorilo_div (tspc_23 + div_counter) --> div_out
```

## Results

Every figure is from the schematic (pre-layout) on transistors, or from the jitter estimate built on it, and names the run that made it. The CI run of commit ad57a90 is a run of `.ci/run` on a clean clone of that commit. The documents in doc/ give the details. Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

| row | figure | limit | corner | kind | run |
|---|---|---|---|---|---|
| band_low | 1.046 / 0.993 GHz (ss -40 / 125 C), 1.549 / 1.487 (tt), 2.424 / 2.352 (ff) | at most 3.0 | every corner, -40 and 125 C | transistors, tuning bench | CI run of commit ad57a90 (tuning bench) |
| band_high | 6.412 / 6.094 GHz (ss), 8.522 / 8.153 (tt), 11.60 / 11.15 (ff) | at least 4.5 | as above | as above | as above |
| band_overlap | 55.7 / 56.7% (ss), 72.2 / 71.2 (tt), 83.1 / 81.2 (ff) | at least 30 | as above | as above | as above |
| band rows with doubled wire load (stretch) | low 2.422 GHz at worst (ff -40 C), high 5.954 GHz at worst (ss 125 C), overlap 54.7% at worst (ss -40 C) | as above | as above, wire_ff 0.30 | as above | as above |
| lock_range | 0.815% (high side; low side 0.976%), with a pulse in every period and the locked runs at 4 ps steps: not met | at least 1.0 | ss | transistors, injection bench | CI run of commit ad57a90, injection bench (every period; the loop itself still skips one pulse in four) |
| lock_typical | 13 cycles | at most 20 cycles | tt | transistors, logic co-simulated, 2 ps steps | CI run of commit ad57a90, loop bench |
| lock | 13 cycles (tt), 13 (ss), 13 (ff) | at most 20 cycles | every corner | as above | as above |
| spur | -39.31 dBc (largest line at 250 MHz; pattern spread 1.53 degrees) | at most -35 | ss | transistors, locked tail of the acquire run, 2 ps steps | as above |
| power | 1.22 mW | at most 12 mW | tt | transistors, locked tail | CI run of commit ad57a90, loop bench |
| duty_low, duty_high | 49.20% and 50.95%, 30 seeds | 47 to 53% | ss | transistors, real oscillator under mismatch | CI run of commit ad57a90 (buffer bench) |
| jitter | 0.79 ps (tt), 1.21 (ss), 0.59 (ff) | at most 4.0 ps | every corner | estimate: impulse sensitivity and .noise with injection shaping | CI run of commit ad57a90, model bench |
| jitter_stretch | as jitter | at most 3.0 ps | every corner | as jitter | as jitter |
| logic_reset | 0 unknown outputs | 0 | (logic) | RTL in Icarus | logic bench |
| model_agreement, ramp_slips, ramp_detuning, model_start, model_lock, logic_bench, logic_scenarios, flow rows | not built yet | | | | |

Project rows, in the CI run of commit ad57a90: supply_pushing 0.0050, 0.0085 and 0.0042% per mV at tt, ss and ff (supply bench, at most 0.02); bias_start 660.7, 706.7 and 630.4 ns from the supply ramp (startup bench, worst temperature, at most 1000); bias_enable 10.3, 12.3 and 8.6 ns from osc_en (at most 1024). The supply's jitter term is 0.015, 0.024 and 0.013 ps at 10 nV/rtHz (model bench, same runs as the jitter row).

The oscillator core, the injection, the jitter budget and the loop runs are described in doc/oscillator.md, doc/injection.md, doc/jitter.md and doc/loop.md, and the mismatch reach of every seed at tt and ff in doc/mismatch.md (generated by `make mismatch`; all 30 seeds reach every target on commit 3278ba4, before the regulated feed, and it was not run again on it). The design review and its covering runs are in doc/design_review.rst. A detector that reads the frequency error in an injected cycle is proposed in doc/detector.md; it is not built, and its review (findings 34 to 43) found faults that the scheme must answer before any cell is drawn. The phase noise by source at tt is plotted in doc/plots/phase_noise_tt.png.

`.ci/run` on a clean clone of commit ad57a90 beside the shared folder, with an empty HOME, on an 8-core machine, took 93 minutes and 440 CPU minutes in all (loop 3,921, 3,273 and 4,577 CPU s at tt, ss and ff; tuning 3,770 s over its 12 conditions; injection 3,328 s; buffer 2,315 s; model 848, 654 and 995 s; startup 421 s and supply 491 s over their three corners; the fault's tuning runs 345 s of wall time). This is three times the budget of 30 minutes and 135 CPU minutes, and on 2 cores it would pass the 120 minutes that CI is given: the loop bench at 2 ps steps alone takes 11,771 CPU s. `ci_budget` in `signoff/pending` carries it, and the note "CI: over its budget on the regulated feed" gives the causes and every attempt. The CI run of commit c140835, with the loop at 5 ps steps, had taken 38 minutes and 183 CPU minutes; the tuning and buffer benches, unchanged since, took over twice their CPU time of that run, so part of the rise is the host. The run of commit ad57a90 ended SIGNOFF OPEN: every row met before was met, the fault `bank_msb_copied` was caught, and every failing item was on the pending list. `.ci/run` on a clean clone of commit a177f01 (the same benches, the model's deck built in one list) took 91 minutes and 413 CPU minutes, gave the same figures for every row in the table above, and ended SIGNOFF OPEN in the same way.

The logic reads pd_early and pd_polarity at the rising clk_ref edge that also strobes both samplers again, and uses the decisions of the edge before. It must capture them before they change: the insertion delay of the logic's clock from the clk_ref pin plus its flops' hold time must stay below the samplers' least clock-to-output delay, 35.5 ps for pd_polarity and 42.2 ps for pd_early after the rising clk_ref pin at ff (loop bench, acquire run at ff, commit be741f9, schematic; pd_polarity changed once in that run, pd_early 15 times). The flow's constraints must carry this as a hold requirement on those two inputs.

The loop bench takes 2 ps steps, which resolve the pulse and the sampler's decision. At 5 ps steps the spur at ss read 1.5 dB low (note "Loop: pattern spur at ss under-read at 5 ps steps"). It costs 3,921, 3,273 and 4,577 CPU s at tt, ss and ff in the CI run of commit ad57a90, against 1,595, 1,274 and 1,809 s at 5 ps steps in the CI run of commit c140835.

## Commands

Run the closed loop at the typical corner (the acquire deck, transistors with the logic co-simulated):

    make loop CORNER=tt

Run the tests (unit tests, logic tests, then the whole sign-off):

    make test

One bench at one corner runs with `make tuning`, `make injection`, `make buffer`, `make model` or `make supply` and `CORNER=tt`, `ss` or `ff`. `make reband` runs the re-band deck at ss 125 C and ff -40 C (outside CI). `make regulator` runs the regulator bench (loop gain, output impedance, supply rejection, headroom and settling of rail_reg at tt, ss and ff, outside CI). `make mismatch` runs the 30 mismatch seeds at tt and ff (oscillation and reach) and writes doc/mismatch.md; it takes about 40 CPU minutes and is not part of CI.

`make test` needs the sign-off tool `signoff`, installed on the machine, which judges every figure against the limits in `signoff/dorilo.limits.toml`. Only `SIGNOFF PASS`, the last line of its run, is signed off. Figures that are not met yet, and parts not built yet, are listed in `signoff/pending`, which `make test` prints.

The tools the project needs are on the machine: ngspice 45 with the OSDI BSIM-CMG model, xschem, Icarus Verilog, Verilator, Yosys and `signoff`. `.ci/run` checks for them and installs the Python and Debian packages it uses.

## Layout of the repository

| folder | contents |
|---|---|
| analog/cells | leaf cells as xschem schematics and symbols, and our own ASAP7 FinFET symbols |
| analog | hand-written SPICE for the levels above: dorilo_osc, dorilo_div, dorilo_ilcm |
| rtl | the logic in SystemVerilog |
| benches | ngspice decks and the bench scripts that `signoff` runs, with the measurement code |
| benches/dev | the development deck on behavioural stand-ins, not part of the product |
| tests | unit tests of the bench and measurement code, logic testbenches, the fault patches in tests/faults |
| doc | design notes, the design review, and notes on each design failure |
| signoff | the limits (an exact copy of the locked file), the configuration and the pending list |
| tools | the cell placer, netlister and kit-cell copier |
