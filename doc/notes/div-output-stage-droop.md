# dorilo_div: droop of held-high outputs after reordering the output stage

## What we saw
To remove the pulses of the held-high glitch, we first swapped the two pull-down devices of every TSPC output stage, putting the device driven by the precharged node next to the output. The pulses went away at tt, but at ss, 1.5 GHz the divider gave 6 for N = 12 and 10 for N = 19 (scratch deck of dorilo_div, schematic, pre-layout). Counter outputs that were high dropped from 0.66 V to between 0.46 and 0.50 V at every falling edge of their clock and stayed there for the whole clock-low phase. The third stage output, which then clocked the half-period toggle, fell to 0.50 V, and the toggle output crept up over a nanosecond instead of switching.

## Cause
With that order the output is joined to the stack node as soon as the precharge turns on, and the stack node was left at ground by the previous evaluation. The node carries its 0.15 fF wire load and two junctions, a quarter to a third of a lightly loaded counter output, and nothing restores the output until the next rising edge.

## Fix
We returned to the usual order, with the clock device next to the output, and removed the pulses by sizing and by the choice of clock nodes described in the note on the held-high glitch.
