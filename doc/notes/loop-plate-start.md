# Loop: off bank plates starting at vss slow the tank while it locks

## What was seen

On the frozen core the acquire run at tt (run g_tt, schematic) locked in 24 cycles against 20, and at ss the bench needed eight cycles of wait before the first pulse. In both the tank kept slowing for tens of nanoseconds after its start, so the code the tracker had to hold moved by 0.28% at tt while it acquired.

## Cause

The loop deck ramps its supplies from zero, so the plates of the bank bits that are off start at vss. They have no DC path and climb to their settled level (about 0.17 V at ss, 125 C) with a time constant near 10 ns, as the note on the oscillator's plate settling records, and the bank's off capacitance moves with them.

## Trial

We ran the bench at ss with an initial condition of 0.17 V on the twelve off plates (xosc.xbank_a and xosc.xbank_b, nets xp and xn of every bit that is off) and two settle cycles instead of eight (run /work/runs/lead/plate_ss, cells and bench of commit aab526a with that change in a copy). The loop locked in 13 cycles, the locked tail gave a spur of -36.1 dBc at 62.5 MHz and 0.74 mW, and the run cost 1,464 CPU seconds. The bench still failed its own check, because the tracker ended at fine 464, below the preset (468) and the searched code (486): without the drift, the pulses' speed-up of the tank after each collapse puts the lock point below the free-running code, on the side where the bench placed its preset.

## Fix

cap_bank now has a resistor across each unit capacitor (2 ns with the capacitor), which parks an off bit's plates at the tank's common mode from the start (commit 6434a54). The bench presets the fine code above the searched code (LOCK_ABOVE_FREE is False), and waits one settle cycle at every corner.

On these cells the tracker ended below the searched code at every corner: fine 484 against 491 at tt (0.10% of f), 493 against 500 at ss (0.08%) and 494 against 498 at ff (0.06%) (runs /work/runs/loop/r3_tt, r2_ss and d3_ff, bench of commit 116555c, schematic; the first runs with this preset, r1_tt and r1_ss1 on commit dc95a09, ended at the same codes). Every run locked within 16 cycles and passed the bench's own checks. A second settle cycle at ss (run r1_ss2) gave the same decisions one cycle later, so the eight cycles ss waited before are gone.
