# Bias: PMOS in the fixed share, withdrawn

## What was seen

The fine span falls with temperature (from 14.0% to 13.0% of f at ss, band 6). An always-on 420-fin PMOS in series with the fixed resistor was tried, since its resistance rises with temperature and widens the DAC's share where the oscillator's gain falls. It narrowed the change at tt from 12% to 7%, but the pushing at tt rose from 0.008% to 0.025% a millivolt and at ss, 125 C from 0.016% to 0.036% (quick decks, schematic, pre-layout, commit c960c92, run folder /work/runs/bias/final/r2).

## Cause

The PMOS's gate is at vss, so its on-resistance follows vdd, and it carries a fifth of the fixed share.

## Fix

Withdrawn. The fixed share is a plain resistor again and the span's temperature change stays open.
