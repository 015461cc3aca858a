# strobe_release and the sampler aperture

## Seen
The sampler resolves a 4.6 mV/ps crossing as if it had sampled 9.4 ps after its clock's 50% point at tt, 12.2 ps at ss and 7.0 ps at ff (benches/sampler.sp, aperture_ps, schematic, run folder /work/runs/inj/sampler). strobe_release leads the 50% point of the pulse's falling edge by 6.5 ps at tt, 9.8 ps at ss and 4.9 ps at ff at width code 10 (benches/pulse_gen.sp with the committed pulse driver, run folder /work/runs/inj/pg, logs k23_*). The sampler therefore decides 2.9, 2.4 and 2.1 ps after the release.

The correction curve adds a second offset. A pulse does no work when the free-running crossing comes about 4.3 ps before the 50% point of the release at ss (benches/injection.py, no_work_ps, run /work/runs/inj/new_k23). The switches open before their gate falls to mid-rail, and the strobes' own phase step falls in the same place. The sampler's decision point therefore sits about 6.7 ps after the point where a pulse does no work at ss, against the spur budget's 1 ps for the strobe.

## Cause
The sampler's own clock inverter, the turn-on of its tail and the integration window all come after the clock edge. strobe_release trips early on the slow ramp of the release delay node, which gains 5 to 10 ps, and the rest is left.

## Fix
The release now comes two inverters later than the node where strobe_release trips, with a lighter first inverter on that node so that the pulse widths stay as they were. In the loop the offset proved smaller than the 6.7 ps above, about 3.4 ps at ss, because the sampler clocked by pulse_gen's sharp strobe decides 1.3 to 1.7 ps sooner after its clock than in benches/sampler.sp. The sizes, the runs and the attempts that overshot are in "Loop: pattern spur at ss under-read at 5 ps steps".
