# inj_switch: V_A collapse at the default width

## Seen
With the pulse centred on a peak of V_A, 2 x 110 fins leave 4.2% of the amplitude at the narrowest point and 4.7% at the release at width code 01 (9.5 ps in that run). Code 10 (12.8 ps) reaches 0.2%, and code 11 collapses V_A fully. Code 00 (6.3 ps) leaves 28%. These figures come from the real dorilo_osc at band 17, fine 512, with the pulse from ref_buffer and pulse_gen (tt, schematic, a scratch deck outside the repository). With an ideal LC stand-in of 38 fF a side the figures were about twice as large. Switches of 2 x 165 to 2 x 300 fins did no better at code 01.

## Cause
The tank sits at 0.3 V, so the switch sees at most 0.4 V of gate drive. While it turns on, its own gate charge lifts the tank common mode by about 80 mV. The gate drive then falls to about 0.3 V and the on-resistance doubles. A larger switch loads the pulse driver, the gate spends less time near the rail, and the collapse stays where it was.

## Fix
None inside the block yet. We reach 1% at code 10. A lower tank common mode would help most (the on-resistance per fin falls from 13.6 kOhm at 0.35 V to 8.1 kOhm at 0.25 V).
