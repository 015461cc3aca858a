# strobe_release and the sampler aperture

## Seen
strobe_release follows the 50% point of the pulse's falling edge within 1 ps at every width code (benches/pulse_gen.sp, tt, schematic). The sampler, however, resolves a 4.6 mV/ps crossing as if it had sampled about 9 ps after its clock's 50% point (benches/sampler.sp, aperture_ps, tt, schematic).

## Cause
The sampler's own clock inverter, the turn-on of its tail and the integration window all come after the clock edge. Aligning the strobe with the release therefore aligns the free-running crossing with a point about 10 ps after the release.

## Fix
Not applied. The timing error budget of the spur row allows about 1 ps for the strobe. Either strobe_release must lead the release by the sampler's aperture, with a delay that tracks it, or the tracker's set point must allow for it. The aperture is printed by the sampler bench so that the model can use it.
