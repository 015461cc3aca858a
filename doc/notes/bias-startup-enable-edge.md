# Bias: start-up testbench stops at the enable edge with the new bias_cgm

## What was seen

benches/startup.py, run as a script at tt 25 C, ss 125 C and ff -40 C (commit 2a1803d, schematic, pre-layout, run folder /work/runs/t1/quick/CORNER/startup), measured every start from the supply ramp, and the late case at 125 C. The late case stopped with "timestep too small" at the osc_en edge at tt 25 and -40 C, ss -40 C and ff -40 C, for example: `doAnalyses: TRAN: Timestep too small; time = 1.20082e-06, timestep = 1.25e-21: trouble with node "xenable.n_m0_d"`. The same deck with the earlier stand-in bias ran through (run folder /work/runs/rail/tt/startup).

| corner | supply start at -40 / 25 / 125 C (ns) | bias current at -40 / 25 / 125 C (uA) | late start at 125 C (ns) |
|---|---|---|---|
| tt | 844.0 / 806.3 / 751.4 | 128.14 / 126.05 / 119.85 | 1.3 |
| ss | 893.7 / not run / 776.8 | 109.42 / not run / 102.80 | 1.6 |
| ff | 815.9 / not run / 757.1 | 158.01 / not run / 148.98 | 1.0 |

## Cause

Not found. The node is the drain of the kit inverter that drives osc_en, and the run uses steps of up to 1 ns.

## Fix

Open.
