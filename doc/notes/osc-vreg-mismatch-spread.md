# Oscillator: vreg spread under mismatch

## What we saw
In the buffer bench's decks at ss 125 C (cells of commit af7c61e, schematic, pre-layout), the operating point with the tank at rest put vreg between 0.540 V (seed 19) and 0.649 V (seed 22) over the 30 mismatch seeds, with a sigma of 28.6 mV about a mean of 0.574 V. The nominal circuit gives 0.577 V. At band 4 and fine code 0 the tank ran at 3.54 GHz in seed 19, 4.20 GHz without mismatch and 5.07 GHz in seed 22. In seeds 10 and 22 (vreg 0.642 and 0.649 V against vdd 0.665 V) a fine step from 0 to 1023 pulled vreg down by 2.1 and 2.3 mV for good, against 0.6 mV in the nominal circuit.

## Cause
vreg is 1/0.577 times the reference, so the offset of the error amplifier (its input pair, a stack of two devices each side, and its load mirror, a stack of three) and the spread of vref from bias_cgm reach vreg multiplied by about 1.7. With 10 mV sigma on every device this is about 25 to 30 mV. At 0.3% of f per mV, one sigma moves f by about 8.6%, or 1.5 band steps. In the seeds where vreg comes within 15 to 20 mV of vdd, the pass device leaves saturation and the loop loses gain.

## Consequence and status
- The band and fine search of the buffer bench takes the shift in. Seeds 6, 10, 11, 12, 19, 20 and 22 needed a second search run because the nominal plan's first bands did not hold 4.5 GHz.
- The band plan holds 0.58 to 0.63 V of vreg with margin (note: oscillator rail feed from the regulated supply). A seed 2 sigma low loses about 17% of f at the top of band 0 at ss -40 C (6.12 GHz at 0.60 V), and a seed 2 sigma high raises the bottom of band 63 at ff 125 C (2.52 GHz at 0.60 V) by about 17%. Neither crossing was run with mismatch, and `make mismatch` runs tt 25 C and ff -40 C only.
- The supply rejection of a seed near dropout was not measured.
- Nothing was changed in the cells.
