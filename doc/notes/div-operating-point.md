# dorilo_div: operating point and time step

## What we saw
The DC operating point of every deck holding div_counter failed: gmin stepping, true gmin stepping and source stepping all failed, and every node ended as NaN. With `.options rshunt=1e10` the tt deck converged, but the same deck at ss did not. Separately, a tt transient at 2.5 GHz with a 2 ps maximum step stopped at 15.6 ns of 21.2 ns with only "tran simulation(s) aborted", and ngspice exited without error.

## Cause
The TSPC stages leave nodes between two devices that are both off at DC, with no DC path at all. The BSIM-CMG model has no voltage limiting, so Newton steps on those nodes diverge. The aborted transient is the time-step limit of the kit models.

## Fix
benches/divider.sp ramps every supply from zero over 100 ps and starts the transient with uic, so no operating point is solved. The divider starts by itself and counts right from its second output period. Every run uses a 1 ps maximum step. Any deck that holds dorilo_div, the loop decks included, needs the same start.
