# Re-band deck: no operating point at ss 125 C

## Seen
The re-band deck was moved from a zero start with uic to the DC operating point with osc_en high, because vreg needs 8.5 to 16 ns after osc_en and the band change comes at 8 ns. At ss 125 C, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice stopped (schematic, cells of commit f1172c1).

## Cause
This was not analysed further. The loop bench met the same failure on its DC path at ss with a shunt of 10 GOhm on every node.

## Fix
`noopiter itl1=500 rshunt=1e8`, as in the loop bench, gives an operating point at ss 125 C and at ff -40 C (commit 624929e). `itl1=500 rshunt=1e8` converged as well, and `noopiter itl1=500` without the shunt did not. All three cases settle to within 0.0012% of f by the next pulse (doc/oscillator.md, Band changes).
