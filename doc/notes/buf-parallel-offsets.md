# out_buffer: parallel input devices no longer average offsets

## What we saw
Once each offset was drawn per device per instance path, with parallel copies of one device sharing one draw, the cell of commit 557e3ef lost its main defence against mismatch. Its input inverters were built from four parallel single-fin devices, which had averaged four draws. With antiphase sines through 1.1 kOhm standing in for the tank (ss, 4.5 GHz, 85 mV single-ended), and the buffer with its loads under mismatch, seeds 1 to 30 gave 49.11% to 52.31% duty, sigma 0.68% (schematic, pre-layout, from a design deck outside the signoff benches).

## Cause
Each input inverter is AC-coupled and biased at its own trip point through its feedback resistor, so its own offset drops out while it works as a linear amplifier. The trip-point offset of the next inverter does not, and it is compared with the first stage's output, which swings only a few hundred millivolts. A parallel copy of a device now carries the same draw, so splitting a device no longer lowers that offset.

## Fix
We repeat the trick instead of the devices: each tank phase passes three AC-coupled inverters, each biased at its own trip point, before the blend. Each stage divides the offset of the next by its gain and sharpens the edges that the later, unbiased inverters see. On the same stand-in deck, two stages gave 49.98% to 52.11% (sigma 0.44%) and three stages, the committed cell, 49.86% to 50.94% (sigma 0.32%); at 50 mV swing the three stages gave sigma 0.31%. The resistors of the second and third stages are 200 kOhm, so their bias settles within about a nanosecond; the first keeps 500 kOhm because it loads node A. On the real tank, the buffer bench at ss (commit 9554ae8, the oscillator cells of commit 6ec3429, every instance of the oscillator, its loads and the buffer under mismatch) gave 49.12% to 51.12% duty over seeds 1 to 30, sigma 0.42%, with every seed reaching 4.5 GHz in bands 2 to 6 (schematic, pre-layout, 755 CPU seconds).
