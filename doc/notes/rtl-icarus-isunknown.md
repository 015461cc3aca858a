# Logic testbenches: $isunknown wrong on concatenated nets in Icarus 13

## What was seen

The reset testbench reported unknown outputs at every check, although each output printed as 0 or 1.

## Cause

In Icarus 13, `$isunknown` returns 1 for a concatenation of nets (module outputs or continuous assignments) even when every bit is known. It is correct on a single net and on a variable. A five-line probe reproduced it.

## Fix

The testbenches test for unknown bits with the reduction XOR, `(^{...}) !== 1'bx`, which is X whenever any bit is X or Z. A probe confirmed that it is 0 for known nets and 1 when one bit is Z.
