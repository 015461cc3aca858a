# Bias: at 0.60 V and ss 125 C the pass device leaves too little drop for the supply rejection

## Seen
With vreg set to 0.60 to 0.61 V at every corner, dvreg/dvdd at DC reached 0.035 to 0.08 at ss 125 C and 0.665 V (AC supply run, resistive loads of 400 and 1000 Ohm, study decks on the text netlists that preceded commit c299a07), against about 0.03 for a pushing of 0.01% of f per mV. The same circuit gave 0.012 to 0.02 at tt and ff.

## Cause
At 0.665 V the pass device keeps 55 to 65 mV, about 1.7 kT/q at 125 C, so it runs near its linear region: its gds is a third to a half of its gm, and the supply moves its current through gds. The loop divides that by its gain, which a single-stage error amplifier (about 20 at ss 125 C) and the divider (0.58) hold near 12, and a higher gain moved the unity gain above the poles of the first stage and the pass gate.

## Fix
vreg is made to fall with temperature: vref is V(R6) plus the Vsg of a PMOS diode pair at a low current density, and the pair's negative slope outweighs the core's positive V(R6), so vref falls by 22 mV from -40 to 125 C. With fb = 0.577 vreg, vreg is 0.61 V at -40 C and 0.575 V at 125 C, and the pass device keeps 86 mV at ss 125 C. dvreg/dvdd is then 0.027 to 0.028 at ss 125 C (regulator bench, commit f1172c1), and the supply bench gives 0.0076% of f per mV at ss (commit f1172c1).

The oscillator gains from the slope: the gm cells' rails also fall with temperature, so the drop across the feed resistors, and the rail current, change less from -40 to 125 C than with a flat vreg. A flat vref (about 0.36 V, the PMOS pair at a higher density) would have put vreg at 0.575 V at every corner to keep the same rejection at ss 125 C.
