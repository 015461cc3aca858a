# strobe_release and the sampler aperture

## Seen
The sampler resolves a 4.6 mV/ps crossing as if it had sampled 9.4 ps after its clock's 50% point at tt, 12.2 ps at ss and 7.0 ps at ff (benches/sampler.sp, aperture_ps, schematic, run folder /work/runs/inj/sampler). strobe_release leads the 50% point of the pulse's falling edge by 4.4 ps at tt, 6.9 ps at ss and 3.4 ps at ff at width code 10 (benches/pulse_gen.sp, run folder /work/runs/inj/pg). The sampler therefore decides 5.0, 5.3 and 3.6 ps after the release.

The correction curve adds a second offset. A pulse does no work when the free-running crossing comes 3.2 ps (tt) or 5.4 ps (ss) before the 50% point of the release (benches/injection.py, no_work_ps, runs /work/runs/inj/tt_curve and /work/runs/inj/ss2). The switches open before the gate falls to mid-rail, and the strobes' own phase step falls in the same place. The sampler's decision point sits about 8 ps (tt) and 11 ps (ss) after the point where a pulse does no work, against the spur budget's 1 ps for the strobe.

## Cause
The sampler's own clock inverter, the turn-on of its tail and the integration window all come after the clock edge. strobe_release trips early on the slow ramp of the release delay node, which gains about 4 to 7 ps, and the rest is left.

## Fix
Not applied. An earlier strobe tap cannot come from the same ramp, since the strobe inverter already trips near threshold. Delaying the release path instead widens the narrowest pulse by the same amount. The tracker settles where the sampler's decisions balance, so the offset shows as a steady correction at every pulse. It must be taken into the loop's dead band until the strobe is moved.
