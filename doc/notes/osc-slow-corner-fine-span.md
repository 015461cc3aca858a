# Oscillator: fine span too narrow at ss

## What was seen

In the CI run of commit 4731227 the tuning testbench at ss (0.665 V, 125 C, RC +20%) gave overlap_pct = -14.4 with low_ghz 1.10 and high_ghz 4.82. Every band's fine span was about 4% of f, against 9% at tt, while the band steps near the top of the range were 3.5 to 5%, so neighbouring bands left gaps between 3.0 and 4.5 GHz. At ss, -40 C the highest band reached only 4.16 GHz, and at ff, 125 C the lowest band started at 3.10 GHz.

## Cause

The gm_cell rails sat at 0.61 to 0.62 V, only 45 to 55 mV below vdd, and the rail current came from PMOS mirrors in weak inversion. With under two thermal voltages across them the mirrors lost output resistance, so part of each added DAC current was taken back from the fixed sources as the rail rose. The inverters of the first core stacked an NMOS and a PMOS at about 4.4 uA a fin, which needs about 0.33 V a device, so the rail could not come down without wider devices.

## A fix tried and withdrawn

An earlier version of this note recorded wider gm_cell inverters (13 fins), a 74-fin code mirror, a 0.9 fF bank unit and 17 fF fixed capacitors, with 41% overlap at ss, 125 C. The cells were never committed with those sizes, and that fix is withdrawn: it left the rail sources in weak inversion with 65 to 70 mV across them.

## Fix

The rails are now fed from vdd through resistors and a switched-resistor fine DAC, as described in "Oscillator core". Nothing in the feed needs saturation, and the inverters are wide enough (56 fins) to keep the rails near 0.45 to 0.51 V at every corner, so at least 170 mV is left across the feed. The DAC adds conductance rather than current, so its share of the rail current is nearly the same at every corner. On the committed cells the tuning testbench gave, at ss, 125 C: low_ghz 0.990, high_ghz 6.126, overlap_pct 52.1, fine span at least 11.9% of f, rails 0.446 to 0.475 V, headroom 190 mV; at ss, -40 C: high_ghz 5.593, overlap_pct 58.7, headroom 171 mV (schematic, pre-layout, with the inj_switch, sampler and out_buffer cells as load; run folders /work/runs/osc/bench/ss_125 and ss_m40).
