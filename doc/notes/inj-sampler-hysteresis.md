# sampler: decision depending on the previous one

## Seen
At a fixed input the sampler's decision changed with the previous decision. At code 0 the threshold moved by more than 10 mV between a run that started with q = 1 and one that started with q = 0.

## Cause
The sense amplifier outputs drove a NOR latch directly. The input capacitance of each NOR depended on the state of its output through the gate-drain capacitance, so the two outputs saw loads that depended on the last q.

## Fix
An inverter on each output isolates the latch, which is now a NAND latch on the inverted outputs. The threshold no longer depends on the previous decision (benches/sampler.sp, tt, schematic).
