# Logic testbenches: Icarus 13 rejects unpacked parameters and task ports

## What was seen

Two testbenches failed to compile with "sorry: unpacked array parameters are not supported yet" and "sorry: Subroutine ports with unpacked dimensions are not yet supported".

## Fix

The gating testbench takes the settle time and gating period of each instance from constant functions. The saturation testbench passes its expected codes to its task as packed arrays (`logic [0:3][9:0]`).
