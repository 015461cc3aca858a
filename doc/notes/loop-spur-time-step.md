# Loop: pattern spur at ss under-read at 5 ps steps

## What was seen

The loop bench took 5 ps steps (50 an output cycle) and gave -36.45 dBc at ss with a pattern spread of 4.79 degrees (CI run of commit c140835, schematic). The same bench at 2 ps steps on the same cells (loop bench, commit 62c0703, schematic) gave:

| corner | lock_cycles | pattern_spread_deg | spur_dbc | final fine (searched) | bench's own checks |
|---|---|---|---|---|---|
| ss | 13 | 5.39 | -34.91 | 327 (332) | one decision of the wrong sign outside the dead band |
| tt | 22 | 5.39 | -31.20 | 594 (597) | the run ends 18 cycles after the lock, and the steady window holds no lowering decision |

At tt the code still climbed by 2 LSB a decision to the end of the run, so lock_typical failed as well as the spur. A step of 5 ps cannot resolve a 16 to 24 ps pulse or the sampler's picosecond decision, and it read the phase step of the skipped cycle 0.6 degrees small at ss.

## Cause

The tracker holds the fine code where sampler_a's decisions balance. In the steady tail at ss the skipped cycle's crossing sat 0.4 ps before the release, and the cycle after the skipped pulse sat 5.5 degrees later than the three pulsed cycles. The free-running tank drifts in every skipped cycle, and the next pulse pulls it back once in four reference cycles, which is the 62.5 MHz line.

The offset had been put at 6.6 ps at ss from benches/sampler.sp and the injection bench's correction curve. That was too large. The sampler deck clocks the sampler from a kit inverter with 25 ps edges. In the loop, with the strobe driver of pulse_gen, the balance crossing lies 10.2 to 10.8 ps after strobe_release at ss against the deck's aperture of 12.2 ps (7.7 against 9.4 at tt, 5.3 against 7.0 at ff).

## Attempts

Each was run with the loop bench at 2 ps steps, at ss with the release made later by two inverters (schematic, bench of commit 62c0703 with the sizes below patched into a copy of the netlist):

| release path (N25, N51, N53 fins) | N35 fins | strobe lead at code 10, ss | step after the skipped pulse | pattern_spread_deg | spur_dbc |
|---|---|---|---|---|---|
| as built before (98, none, none) | 12 | 9.8 ps | +5.5 deg | 5.39 | -34.91 |
| 64, 98, 98 | 12 | 16.4 ps | -5.2 deg | 4.80 | -34.14 |
| 56, 112, 98 | 12 | 17.0 ps | -6.9 deg | 6.42 | -31.32 |

Both changes overshot. The step changes by 1.6 degrees for each picosecond the decision moves, and it is zero about 3.4 ps earlier than before, so the strobe lead at ss must grow by about 3.5 ps, not 6.6.

## Fix

The release of pulse_gen now comes three inverters after delayed (N25 56 fins, N51 112, N53 98), and N35 is 8 fins, so it trips a little later on the ramp of delayed. strobe_release leads the release at code 10 by 10.2, 13.9 and 8.3 ps at tt, ss and ff, against 6.5, 9.8 and 4.9 before, and every pulse width stays within 0.3 ps of its former value (benches/pulse_gen.sp, cells of commit be741f9). The loop bench takes 2 ps steps at every corner. Its dead band is now stated about a decision ahead of the release (3.2, 4.7 and 3.4 ps at tt, ss and ff, the balance of the steady dither in the runs below), and the tracker must end within half the preset's offset of the searched code, because the lock point now lies within a few LSB above it.

Runs on the committed cells (loop bench, schematic, 2 ps steps; tt and ff on commit be741f9, ss on commit 0f88c7c):

| corner | lock_cycles | pattern_spread_deg | spur_dbc | largest line | final fine (searched) |
|---|---|---|---|---|---|
| tt | 13 | 0.88 | -42.29 | 250 MHz | 600 (597) |
| ss | 13 | 1.53 | -39.31 | 250 MHz | 335 (332) |
| ff | 13 | 2.55 | -40.36 | 250 MHz | 453 (450) |

The injection bench at ss held and lost at the same codes as before (lock_range 0.815%, commit be741f9). In hold mode V_A is within 0.1 mV of zero at the sampling instant at tt and ff (benches/sampler_trim.sp copy on these cells), and at ss on the attempt with the larger lead of 17.0 ps; the committed cells were not run at ss in that deck.

The new cells also showed three faults of the benches, which are fixed with them: the injection bench's first pulse of the curve can land near the polarity flip and misplace the whole sweep (it now repeats the sweep aimed), the loop's search deck stopped on a singular matrix that gmin stepping had resolved (such a warning no longer counts), and the model bench's runs at tt and ff stopped on the time step and on the operating point (see "Model bench: a repeated run leaves the model rows at tt without a sign-off figure").
