# pulse_gen: evaluating samplers pulled the tank

## Seen
In the first runs of the injection testbench at ss (schematic, band 1, fine 512, reference running, injection off) the free-running tank ran at 4.380 GHz while the reference was high and at 4.464 GHz while it was low, a step of 1.9% every half period. With the samplers' clocks tied low the tank ran at 4.464 GHz throughout.

## Cause
Both strobes followed the reference and stayed high for 2 ns, so sampler_a on node A and sampler_b on node B sat in evaluation for half of every period. An evaluating sampler has its tail on and its PMOS input pair conducting, which adds gate capacitance to the tank. The tank then carried a 61 degree phase swing within each period, which no tracker can remove and which would set the reference spur.

## Fix
Both strobe drivers are now NOR gates whose second input, late, rises an RC delay after strobe_n falls (R1 18 kOhm, C3 4 fF). The strobes are 108 ps long at tt, 148 ps at ss and 76 ps at ff (benches/pulse_gen.sp, schematic), several times the sampler's decision time, and the output latch holds the decision after the sampler resets. The RC is driven from strobe_n, not from ref_n. A first version took it from ref_n, which both loaded ref_n (code 10 grew from 12.5 to 15.7 ps at tt) and let late fall before strobe_n rose at the falling reference edge, which gave a second strobe there.

What is left is a phase step at each reference edge, the same in pulsed and skipped cycles: 5.3 degrees at ss on the earlier core (run /work/runs/inj/ss2) and 2.2 degrees (1.4 ps at 4.5 GHz) on the frozen core, whose tank capacitance is larger (run /work/runs/inj/final_ss2). The injection testbench measures it from its free runs and takes it out of the correction curve.
