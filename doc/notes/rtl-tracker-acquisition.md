# Tracker: acquisition by successive approximation

## What was seen

With the gear of "Tracker: slow pull-in from the preset fine code" (16 LSB first, halved only on a reversal, one decision in four cycles) the transistor loop at tt took 28 reference cycles to lock against a limit of 20 (the best of the three acquire runs at tt on the pending list before this change, schematic). Its first five decisions came at cycles 4, 8, 12, 16 and 20, so a code 40 LSB or more from the lock point could not settle before cycle 20, and equal decisions kept the step until the code overshot.

## Cause

A bang-bang tracker learns one sign a decision, and it decides only in a skipped cycle. At one skip in four it has five decisions in 20 cycles, which is not enough for a gear that only halves on a reversal.

## Fix

- Every decision now halves the step, whatever its sign, down to TRACK_GAIN: a successive approximation that covers twice its first step in ACQUIRE_SHIFT + 1 decisions.
- The first GATE_PERIOD - 1 pulses are never skipped. After the first skip, while the step is above TRACK_GAIN (output `acquiring` of dorilo_track), dorilo_seq skips every other pulse, so decisions come every second cycle. The skip set up at the edge of the last acquiring decision is kept, and the pattern of one skip in GATE_PERIOD continues from there.
- The first step is set from the oscillator gain measured by the fine search: the loop bench takes ACQUIRE_SHIFT so that twice the first step covers 0.8% of f, and TRACK_GAIN as the largest number of LSB within 0.02% of f.

A first version skipped every other pulse from the first one. At ff (run a3_ff, schematic) the first skipped cycle then followed a single pulse from the 90 degree start, which collapses node A near its peak while node B is near zero, so the tank restarted from almost nothing. That cycle read the crossing 28 ps early, the first and largest step (64 LSB) went the wrong way, and the remaining steps could not bring the code back: the tracker settled 59 LSB (0.86%) below the searched code and the tank slipped for the rest of the run. Three pulses before the first skip, as in the pattern without the gear, give the tank time to restart.

- While tracking, the third and later equal decisions in a row move by twice TRACK_GAIN. The tank drifts after its start (see "Loop: free-running frequency drifting after start-up"), and at tt on the frozen core (run f1_tt, schematic) the tracker ended its acquisition about 10 LSB short and then closed the gap by 1 LSB a decision, so every decision in the 24-cycle steady window raised the code. Alternating decisions still move by TRACK_GAIN, so the dither does not widen.

The lock detector is unchanged; its count of pulses with steady polarity simply sees fewer pulses while acquiring. With ACQUIRE_SHIFT = 0 the tracker steps by TRACK_GAIN from the start and skips one pulse in GATE_PERIOD, as before the gear.

test_gear checks the halving at every decision for two gains, clipping at both ends and the gating pattern (edge 4, every other edge up to edge 14, then every fourth). test_gate checks the acquiring pattern of a fourth instance, test_track_restart the `acquiring` output and the doubled step of a run of three, and test_track and test_lock run without the gear. Run: tests/rtl/run.sh (9 of 9 pass), Verilator lint with -Wall and Yosys synthesis through read_slang (clean).
