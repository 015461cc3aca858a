# Netlister: size comments folded into device lines

## What was seen

After the first cells were placed as xschem schematics, the loop deck stopped with "unknown parameter (below)" on a pulse_gen transistor.

## Cause

xschem folds long netlist lines with a leading '+'. The reason beside a device size is written after '$', and ngspice drops a '$' comment only up to the end of its own line, so the folded rest of the comment was read as device parameters.

## Fix

tools/netlist_cell.sh joins every folded line back onto its device line before the netlist is written.
