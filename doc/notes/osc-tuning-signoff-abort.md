# Tuning: a repeated run at ff -40 C leaves the band rows without a sign-off figure

## What was seen

In the sign-off run of commit 1aaa84b (a clean clone, `.ci/run`), the first run of band 44 at ff, -40 C stopped with "timestep too small" on xosc.ibias_p at 4.74 ns. The tuning bench repeated it at 0.8 of the step, measured the band (3.124 to 3.659 GHz) and printed every figure of the condition (low 2.416 GHz, high 11.68 GHz, overlap 86.4%). signoff voided that condition's run all the same, because the bench's output carried the ngspice abort, and band_low, band_high and band_overlap had no value there. The fault on the bank's top capacitors then could not show a passing band_low turning to a failing one.

On commit 437d85d (with the resistors across the bank capacitors) the same condition stopped in band 58 at 5.49 ns, again naming xosc.ibias_p, with a step limit of 6.50 ps.

## Cause

The step was too long for the fastest logic edges in the deck, not for anything on the bias line. We took the band 58 deck and varied only the step limit. From 6.29 to 7.23 ps, 8 of 10 runs stopped, while all 12 runs from 4.0 to 6.19 ps reached the end. Two kinds of edge were involved:

- the out_buffer load, every cycle. Over the last accepted step before an abort in mid-run, the largest moves were inside out_buffer, whose inner nodes (y3n, z, wn) moved 0.3 to 0.5 V in one step of 6.8 ps. At ff, -40 C these nodes slew at 150 to 290 mV/ps, so a 0.5 V edge takes 1.7 to 3.4 ps.
- the ten code inverters of fine_dac, at the fine step. With out_buffer replaced by its capacitive stand-in, the aborts in mid-run went away, but 6 of 8 runs from 6.50 to 7.23 ps still stopped, all within the 25 ps code edge, where g0 fell 0.4 V in one step.

A step that crosses a whole edge of an inverter chain makes Newton diverge, since BSIM-CMG has no voltage limiting (as in "out_buffer: operating point that does not converge"), and ngspice then cut the step down to 1e-23 s without recovering.

xosc.ibias_p is only the first node in ngspice's convergence check, which names the first node that fails. With ibias_p held by an ideal source, 7 of 8 runs still stopped, now naming xosc.xdac.feed. Replacing the pull-down of bias_cgm by a resistor, or removing the ibias_n inverter, left the abort at the same time. Neither vntol of 100 uV, itl4 of 60, trtol of 1000, pivrel of 0.5, KLU nor gear removed it. Every net of the cells already carries its wire load, so no cell was changed.

The abort came only at ff, -40 C, where these edges are fastest, and in the bottom bands, where a fiftieth of the period (up to 7 ps) is longest.

## Fix

The tuning bench limits its step to 4 ps, so every such edge gets at least one intermediate point. A run that stops is no longer repeated, and any ngspice abort fails the band and the bench. The debugging decks are in run folder /work/runs/tuning/dbg (schematic, pre-layout).

On commit 797174d the twelve conditions ran with no abort (run folder /work/runs/tuning/r5). band_low, band_high and band_overlap hold at every condition: the lowest frequency is at most 2.584 GHz (ff, 125 C), the highest at least 5.425 GHz (ss, -40 C) and the least overlap 54.0% (ss, 125 C). With the fault on the bank's top capacitors (tests/faults/bank_msb_copied.patch), band 63 at ff, 125 C starts at 3.236 GHz and band_low fails there (run folder /work/runs/tuning/r5/fault_ff_125_0.15). In the CI rehearsal of commit 90d621f the fault's runs at tt still stopped on the folded band plan that the fault makes; that is the subject of the note on a band plan that folds back.
