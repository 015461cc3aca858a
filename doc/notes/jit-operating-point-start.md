# Jitter bench: operating point with osc_en high did not converge

## Seen
With every transient started from the operating point with osc_en high (so that the rail servo starts settled) and node A held at 0.325 V and 0.275 V, the first free run at ss stopped before its first step: dynamic and true gmin stepping and source stepping failed, then "Transient op failed, timestep too small" with trouble on osc_en (schematic, run folder /work/runs/t2/jit_ss/build/signoff_r1, cells of merge b98979d).

## Cause
The transients lacked the 10 GOhm shunt that the injection and loop decks carry. Without it the floating nets (off bank plates, idle DAC nodes) have no dc path. The injection deck's operating point with the same start converged.

## Fix
Every transient of the bench runs with `.options rshunt=1e10`, as the frozen-phase decks already did.
