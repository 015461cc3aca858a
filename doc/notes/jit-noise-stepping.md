# Jitter bench: noise decks stopped by a recovered operating point

## Seen
With bias_cgm and rail_reg in the core, the model bench stopped at ff in its frozen-phase noise deck (cells of commit af7c61e, bench of commit 2727a04, schematic). The log held "Warning: singular matrix: check nodes n.xosc.xbias.nnb2#t and vvss#branch" inside dynamic gmin stepping, and every one of the 48 cases still reached its operating point and wrote its noise. With the bias and regulator nets added to the starting point, the warning moved to "osc_vreg and vdd#branch" in 12 cases (commit 8a234f2). With gmin stepping skipped, source stepping failed from phase 4 on and the transient operating point converged. All three ways gave the same operating points (the sensed currents agreed to 5e-6 of themselves).

## Cause
Newton does not converge from the starting point, so every case steps. The shared run check stops a run on any line that reports a failed stepping method or a singular matrix, because ngspice can print such a line and still exit 0 after giving up. Here the next method converged each time.

## Fix
- The inner nets of bias_cgm and rail_reg are read in the impulse-sensitivity run and join the starting point of the frozen decks, which took away the warnings in bias_cgm.
- A noise deck stopped only by such lines is kept when every problem line in its log is a failed stepping method or a singular matrix, ngspice exited with 0, and each operating point that began stepping reports a method that completed. A missing or short raw file still fails the bench, as before.
