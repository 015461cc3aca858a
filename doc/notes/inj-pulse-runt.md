# pulse_gen: narrow pulses lost in the driver

## Seen
The first pulse_gen formed the pulse in a small delay-and-AND gate and then tapered it up to the switch gate through three inverters. At tt the 8.6 ps pulse at the gate output reached the first driver stage and died: its output rose to 0.64 V and the last stage never switched. Codes below about 10 ps gave no pulse at all.

## Cause
Each fanout-3 to 4 stage in ASAP7 has 10 to 90% edges of 8 to 10 ps, longer than the pulse it has to pass. A pulse narrower than a stage's edge is attenuated at every stage.

## Fix
The pulse is now formed in the output stage itself. That stage is a NOR of two steps, set_n (falling at the start) and reset (rising at the release), and each step has its own tapered path. Steps pass slow stages without loss, so only the output stage sets the pulse shape. Widths of 6 to 15 ps now reach the rail with 4 to 5 ps edges (benches/pulse_gen.sp, tt, schematic).

The output stage and its drivers were later scaled by 2.3 for the resistor-fed core (see "inj_switch: V_A collapse at the operating width"). The widths are now 10 to 19 ps at tt, 14 to 30 ps at ss and 8 to 13 ps at ff, with 4 to 5 ps edges at tt (benches/pulse_gen.sp, run folder /work/runs/inj/pg, k23 logs).
