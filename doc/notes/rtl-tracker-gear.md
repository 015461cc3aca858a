# Tracker: slow pull-in from the preset fine code

Withdrawn: this gear was replaced by the successive approximation of "Tracker: acquisition by successive approximation". The note is kept as the history of the change.

## What was seen

In the transistor loop at 4 GHz, the fine code preset from a short free-running run was about 32 LSB from the code where the skipped-cycle phase error is zero. The tracker moved 1 LSB per decision, and it decides once every 4 reference cycles, so it needed over 100 cycles to pull in. The specification allows 20 cycles for lock.

## Cause

The step was fixed at TRACK_GAIN for the whole run, so pull-in time grows linearly with the preset's distance from the zero-error code. At 1 LSB per decision and one decision every 4 cycles, 32 LSB costs 128 cycles. A 1 LSB step suits holding lock but not acquisition.

## Fix

dorilo_track now shifts gear. When its enable rises, the step is TRACK_GAIN << ACQUIRE_SHIFT (default 4, so 16 LSB). Each decision whose sign differs from the previous decision's halves the step, and that decision already moves by the halved step. The step stops halving at TRACK_GAIN and stays there while tracking continues. Equal decisions keep the step. Saturation at 0 and 1023 and fine_limit work as before for any step. ACQUIRE_SHIFT is passed through dorilo_ctrl and dorilo_ctrl_cosim with default 4. A TRACK_GAIN << ACQUIRE_SHIFT above 1023 is an elaboration error. With ACQUIRE_SHIFT = 0 the tracker behaves as before. This was checked by running the earlier test_track and test_saturation unchanged against that setting. An offset of 32 LSB now takes two decisions to cover instead of 32.

test_track and test_saturation now expect the geared steps. test_track's decisions all reverse, so it sees TRACK_GAIN times 16, 8, 4, 2, 1, 1. test_saturation starts one acquisition step (16 and 48 LSB) from each end. test_gear checks the first 16 LSB steps, halving at each reversal down to TRACK_GAIN and no lower, no halving on equal decisions, the restart after reset, and clipping with a large step at both ends. It also checks a second instance with TRACK_GAIN 2 and ACQUIRE_SHIFT 2. test_track_restart drives dorilo_track alone, because the sequencer lowers inj_en only in reset. It checks that the gear restarts at 16 LSB when enable falls and rises again.

Run: tests/rtl/run.sh (9 of 9 pass), Verilator lint of dorilo_ctrl with -Wall (no warnings), Yosys synthesis through read_slang (no errors), and the reset test (unknown_outputs = 0). Not run: the transistor loop bench with the new gear, so the pull-in and lock time at 4 GHz are not measured yet.
