# dorilo_div: short pulses on held-high TSPC outputs

## What we saw
In the first full transient of dorilo_div (scratch deck, tt, 4 GHz, N = 16, schematic, pre-layout) the division was right, but `out` and the output of the second counter stage crossed mid-rail twice within about 6 ps at clock edges where they should have stayed high: 14 and 4 such pulses in 8 ns. Both were outputs of positive-edge TSPC flip-flops.

## Cause
At the rising clock edge the output pull-down of a TSPC stage (the clock device in series with the device driven by the precharged node) conducts until the precharged node has been discharged. The output also shares charge with the node between those two devices, which sits at ground through the clock-low phase. An output that stays high across the edge therefore dips, and with a weak evaluation stack and a light load the dip becomes a full pulse.

## Fix
The evaluation stacks now have twice the fins of the output pull-down. No TSPC output that can stay high across its own clock edge is used as a clock: the counter is clocked by the second prescaler stage, which never stays high across an edge, and the half-period toggle is clocked by the latch node of the third counter stage. The retiming flip-flop drives `out` through a static inverter. In the final cells `out` stays within 45 mV of its rails at ss, 4.5 GHz, N = 19, and no node used as a clock shows a pulse at tt, ss or ff anywhere from 1.5 to 15 GHz (scratch decks, schematic).
