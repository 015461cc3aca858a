# strobe_release and the sampler aperture

## Seen
strobe_release follows the 50% point of the pulse's falling edge within 1 ps at every width code (benches/pulse_gen.sp, tt, schematic). The sampler, however, resolves a 4.6 mV/ps crossing as if it had sampled about 9 ps after its clock's 50% point (benches/sampler.sp, aperture_ps, tt, schematic).

## Cause
The sampler's own clock inverter, the turn-on of its tail and the integration window all come after the clock edge. Aligning the strobe with the release therefore aligns the free-running crossing with a point about 10 ps after the release.

In the transistor loop at tt this showed as a skipped-cycle output phase 14 to 20 degrees later than the pulsed cycles', and as first tracker decisions that moved the fine code the wrong way.

## Fix
strobe_release now comes from the release delay node through an inverter skewed to trip early on its slow ramp and a driver, so it still follows the width code and leads the release by 5.9 ps at tt, 8.8 ps at ss and 4.2 ps at ff (pulse_gen timing deck in a scratch folder, schematic). About 3 ps of the aperture is left at every corner, against the spur budget's 1 ps for the strobe. A sampler with a shorter aperture, or a trimmed strobe delay, must take the rest.
