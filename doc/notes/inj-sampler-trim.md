# sampler: offset trim range, speed and history

## Seen
Three versions of the trim failed before the present one.
- Binary capacitors switched to the integration nodes through series switches made the threshold depend on the previous decision, because the capacitor nodes floated while their switches were off.
- With the switch on the ground side of each capacitor the history went away, but ±30 mV needed about 3.5 fF of trim capacitance, and the decision time grew past 45 ps.
- With all trim capacitors on one side, the code 7 to 8 step reversed because the load on that side changed by half its value across the code range.

## Cause
A capacitor that only loads a node buys about 17 mV of offset per fF, and the uneven total load made the steps uneven.

## Fix
Each trim capacitor now injects the falling edge of clk_n into its integration node when its bit selects it, which moves the threshold by about 75 mV per fF. Bits 0 to 2 act on side_p through NMOS pass devices, and bit 3 acts on side_n through a PMOS pass device while t3 is low, so the offset follows code minus 8 with both sides carrying about the same load. A 0.075 fF capacitor on side_n matches the floating capacitors of side_p. The threshold now falls from +48.6 mV at code 0 to -40.6 mV at code 15, with code 8 at +0.4 mV (benches/sampler.sp, tt, schematic), and the range stays above 30 mV on each side at ss and ff.

The floating trim nodes stop ngspice's operating point at some codes. The decks that hold a sampler set `.options rshunt=1e10`.
