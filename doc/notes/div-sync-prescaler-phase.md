# dorilo_div: start after sync depends on the prescaler phase

## What we saw
We checked the sync behaviour in a clock-level model of the divider before building it. With the counter released at the first clk2 edge after sync falls, the first `out` edge moved by one clk cycle between starts. A later version, in which the half-period toggle changed on the first counter transition after release, still moved the first `out` edge by one cycle, although later edges agreed.

## Cause
tspc_23 has no sync input, so the prescaler runs on while the counter is held. It divides by 2 then, and its phase at the moment sync falls is either of two, so the first clk2 edge comes one or two clk cycles after the release.

## Fix
Sync is captured on a falling clk edge, which gives run. A half-latch gives start, which is high from that edge to the next rising edge, and run.start forces mc for that single rising edge. If the prescaler samples mc on that edge it swallows one clk cycle, otherwise it ignores mc, so in both phases the next clk2 edge falls three clk cycles after it. While held, the counter keeps mc low, so the prescaler divides by 2, and the first counter transition after release never toggles t. In benches/divider.sp (tt, ss and ff, 4 GHz, N = 16, schematic) two releases one clock cycle apart give the same delay from sync to the first `out` edges. The start pulse forces mc 51 ps before the sampling edge at tt, 6.5 GHz and 74 ps before it at ss, 4.5 GHz, and releases it 37 and 56 ps after it.
