# Injection bench: time-out at ss with the servo rail feed

## What was seen

Run once at ss through signoff (bench of commit ab93d88, cells of merge b98979d, schematic, pre-layout, run folder /work/runs/t2/inj_ss), the bench was stopped at its 30-minute limit before printing lock_range_pct. It had mapped band 4 (3.455 to 3.909 GHz) and band 0, run the curve (curve_every_pulse_pct 0.845, no_work_ps 8.31, collapse_pct 2.05), held +0.819% and lost +0.869% on the high side, and lost every low-side run from -1.149% to -0.792%.

## Cause

Three costs added up. The guessed band for ss (4) is far below 4.5 GHz on the merged cells, so a second map was needed. Both maps stopped with "timestep too small" at 17.585 ns and were repeated at 1 ps steps, as an earlier run of the old bench also did at 16 ns. The low side lies well inside the edge the curve predicts, so its runs stepped out by doubling steps without a held run. The start from the operating point was not the cause: every free window passed the settling check.

## Fix

None yet. The ss band guess, the map's step failure and the low side's first step need a look; the checks were left as they are.
