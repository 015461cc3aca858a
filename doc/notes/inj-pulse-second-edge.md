# pulse_gen: second pulse at the falling reference edge

## Seen
In the first run of benches/pulse_gen.sp at tt every period carried a second pulse of about 20 ps that started 30 ps after ref fell.

## Cause
When ref falls, the release path clears reset (ref_n, delayed, release_n, reset) faster than the start path raises set_n. The NAND of the start path pulled start_n up through a 2-fin PMOS into 80 fins of load, which took 28 ps. For about 15 ps both inputs of the output NOR were low.

## Fix
The start_n pull-up on ref grew to 16 fins, and the devices that clear delayed and reset after ref falls shrank to 2 and 8 fins. set_n now rises about 65 ps before reset falls, and no second pulse appears (benches/pulse_gen.sp, tt, schematic).

The 65 ps margin was not measured again after the start path was scaled with the pulse driver. benches/pulse_gen.sp still finds its pulses and strobes edge by edge at tt, ss and ff, which a second pulse would upset (run folder /work/runs/inj/pg, k23 logs).
