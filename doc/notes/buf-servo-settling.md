# Buffer: windows after the servo feed's start and fine steps

## What was seen

The buffer testbench started its first window 2.5 ns after a run from zero, 0.7 ns after a fine step and 0.8 ns into a duty run, all set for the resistor feed. We moved them to 6.5 ns, 2.5 ns and 2.5 ns from the servo's settling figures (f within 0.02% about 4 ns after osc_en at ss 125 C, and 0.8 to 2.2 ns after a fine step from 0 to 1023). The run at ss (commit e47a41b, schematic, pre-layout, run folder /work/runs/t1/sim_buffer_ss) still failed in 14 of 30 seeds, at 1,164 CPU seconds against about 741 before:

| failure | seeds |
|---|---|
| frequency still moving in the duty run, for example 4.4149 then 4.5071 GHz | 3, 16, 18, 21, 24, 25, 26, 27 |
| band 0 at fine 1023 does not reach 4.5 GHz | 6, 13 |
| 3 rising crossings in a search window sized for 4.5 GHz, the band running near 3.2 to 3.5 GHz at fine 0 | 17, 19, 20, 22 |

## Cause

Not settled. The duty runs go on from the state of the last search run with new codes, so they start with a band and fine step under mismatch, and 2.5 ns was too short for those seeds. The other two groups follow from the wider spread of the rail current under mismatch with the servo feed. They are not a timing failure.

## Fix

Open. Starting each run from an operating point with osc_en high, as the tuning testbench now does, was not tried here.
