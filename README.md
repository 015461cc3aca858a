# dorilo

dorilo is an injection-locked clock multiplier for the forwarded clock of a die-to-die parallel link. It multiplies a 250 MHz reference by N = 12 to 18 to give 3.0 to 4.5 GHz in 250 MHz steps. It is a pre-layout design on the ASAP7 predictive FinFET kit, with LVT devices at 0.7 V +-5% from -40 to 125 C.

The oscillator has no coil. Its resonator is a floating gyrator-C active inductor: two pseudo-differential inverter transconductors in a loop with the capacitance of the inner node B, so node A sees L = C_B/(gm1 gm2). A cross-coupled pair on A cancels the loss, a switched capacitor bank on A and B sets the band, and a 10-bit current DAC on the transconductors' rail tunes finely. Once per reference period a narrow pulse shorts node A while node B holds its state, so the tank restarts from a zero crossing at the release of the pulse. One pulse in four is skipped; in that cycle a sampler strobed by a replica of the release edge tells whether the free-running tank came early or late, and the logic steers the fine code. A second sampler reads the sign of V_B inside the pulse, because the tank may lock with either polarity.

```
ref_in -> ref_buffer --clk_ref--> pulse_gen --pulse--> inj_switch (across node A)
                 |                  |  \--strobe_release--> sampler_a (sign of V_A) --pd_early----+
                 |                  |  \--strobe_hold-----> sampler_b (sign of V_B) --pd_polarity-+
                 |                  |                                                             |
                 +--> logic (SystemVerilog: sequencer, tracker, lock) <------------------------------+
                          | band, fine, inj_en, gate, width, trim, hold, osc_en, div_p, div_s, div_sync
                          v            (through kit cells)
        dorilo_osc: node A <-> gm_cell x2 <-> node B, neg_res on A, cap_bank on A and B,
                    fine_dac on the gm rails, bias_cgm
                          |
                          +--> out_buffer --> clk_out --> dorilo_div (tspc_23 + div_counter) --> div_out
```

## Results

All figures are from the schematic (pre-layout) on transistors, except where a row says otherwise. Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`.

| row | figure | corner | kind | run |
|---|---|---|---|---|
| lock_typical | 28 cycles (limit 20): not met | tt | transistors, logic co-simulated | `signoff sim signoff/dorilo.toml loop --corner tt` at commit e6b7571 |
| lock (every corner) | 28 cycles at tt; ss and ff not brought up | tt | transistors | as above |
| power | 0.66 mW (limit 12) | tt | transistors, locked at 4 GHz | as above, supply of dorilo_ilcm over the last 8 cycles |
| band_low | 1.69 GHz at tt 25 C; 3.10 GHz at ff 125 C: not met | tt, ff | transistors, oscillator bench | `benches/tuning.py` in scratch runs: tt with capacitors standing in for the switch and samplers, ff 125 C (band 63) with the cells of commit e6b7571 |
| band_high | 7.34 GHz at tt 25 C; 4.16 GHz at ss -40 C: not met | tt, ss | transistors, oscillator bench | as band_low; ss -40 C from band 0 |
| band_overlap | 57% at tt 25 C; -14% at ss 125 C: not met | tt, ss | transistors, oscillator bench | `benches/tuning.py` in scratch runs of every band, with capacitors standing in for the switch and samplers |
| duty_low, duty_high | 48.99% and 51.38% over 30 seeds (limits 47 and 53) | ss | transistors, buffer bench with a sine source standing in for the tank | `benches/buffer.py` in a scratch run at ss |
| logic_reset | 0 unknown outputs | (logic) | RTL in Icarus | `signoff sim signoff/dorilo.toml logic` |
| lock_range, spur, model_agreement, jitter, ramp_slips, ramp_detuning, model_start, model_lock, logic_bench, logic_scenarios, flow rows | not built yet | | | |

In the acquire deck the loop locks on transistors from a 90 degree start error (measured start error -102 degrees against the settled phase), and the lock flag rises 14 reference cycles after injection is enabled. The output phase keeps moving by about 13 degrees while the tracker's acquisition steps settle, so it stays within 5 degrees of its final value only after 28 cycles. The run from -90 degrees was started once and stopped unfinished to give the CI run its cores, so its result is not recorded yet. The acquire deck takes about 2,070 CPU seconds at tt (search, lock-point run and the 30-cycle acquire run together).

## Commands

Run the closed loop at the typical corner (the acquire deck, transistors with the logic co-simulated):

    make loop CORNER=tt

Run the tests (unit tests, logic tests, then the whole sign-off):

    make test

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
| tests | unit tests of the measurement code, logic testbenches, test inputs in tests/cases |
| doc | design notes, the design review, and notes on each design failure |
| signoff | the limits (an exact copy of the locked file), the configuration and the pending list |
| tools | the cell placer, netlister and kit-cell copier |
