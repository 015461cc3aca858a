# Oscillator: fine span too narrow at ss

## What was seen

The tuning testbench at ss (0.665 V, 125 C, RC +20%) gave overlap_pct = -14.4 with low_ghz 1.10 and high_ghz 4.82. Every band's fine span was about 4.3% of f, against 9.2% at tt, while the band steps near the top of the range were 3.5 to 5%, so several neighbouring bands left gaps between 3.0 and 4.5 GHz.

## Cause

Two effects add up at the slow, hot corner. The gm_cell inverters there run closer to strong inversion, so f follows the rail current with a smaller exponent (about 0.2 against 0.5 at tt). The rails also sat at 0.61 to 0.62 V, only 45 to 55 mV below vdd, where the weak-inversion PMOS sources of fine_dac lose current as the rail rises (their drain voltage is under two thermal voltages at 125 C). Part of each added DAC current was then taken back from the fixed sources.

## Fix

The gm_cell main inverters went from 10 to 13 fins (common-mode inverters 8 to 10, neg_res 4 to 5 to keep the same ratios), which lowers the ss rails to about 0.60 V with 65 to 70 mV across the sources. The code mirror went from 66 to 74 fins per rail, the largest that keeps the LSB at tt under 0.02% of f at fine 0 (0.019%, band 17, pre-layout). The bank unit went from 1 fF to 0.9 fF, so every band step is 10% smaller, and the fixed tank capacitors from 13 fF to 17 fF to put the top band back near 7.1 GHz. The tuning testbench at ss 125 C then gave low_ghz 1.385, high_ghz 4.795 and overlap_pct 41.4, with a fine span of 6.4% in every band (schematic, pre-layout, with the inj_switch, sampler and out_buffer drafts as load). The fine span now changes by about three times over the corners (ss about 6%, tt 14%, ff at -40 C 21%), and at ff the LSB at fine 0 is 0.024% of f, above the 0.02% target.
