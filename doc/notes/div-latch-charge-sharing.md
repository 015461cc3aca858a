# dorilo_div: charge sharing into the first counter latch

## What we saw
The first counter stage merges the next-state function into the clock-low latch of its flip-flop. In the positive-edge version, a scratch run at ff, 1.5 GHz, N = 12 counted 12 and 10 in turn (dorilo_div, schematic, pre-layout). After a clk2 edge the latch node was low and floating, and it rose to 0.22 V within 5 ps when run_three rose. Through the 0.22 V on its gate the evaluation device then discharged the precharged node, and run_one rose to 0.54 V within one clk2 phase.

## Cause
The branch of the pull-down stack that holds run_three and t had its inner nodes charged high earlier, while the latch node was high. When run_three turned on after the edge, those nodes shared their charge with the floating latch node. At ff and -40 C the evaluation device conducts enough at 0.22 V to matter over a long clk2-high phase.

## Fix
The counter now uses negative-edge TSPC stages clocked by the prescaler output. In the first stage the clock switch sits next to the latch node, so after the edge the pull-down stack is cut off from it. The pull-up network is not clocked, and because it is the complement of the pull-down, a latch node that is high at the edge has a fully conducting pull-up chain with every inner node at vdd. Static code inputs sit next to the latch node in each group. Over the ff and ss runs at 1.5 GHz a latch node held high after the edge stayed above 0.61 V (scratch decks, schematic).
