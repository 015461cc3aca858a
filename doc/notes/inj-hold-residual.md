# inj_switch: V_A in hold mode is not exactly zero

## Seen
In benches/sampler_trim.sp (schematic, run folder /work/runs/inj/trim) V_A at the 50% point of strobe_release in a held pulse is -30.4 mV at tt, -1.8 mV at ss and +33.4 mV at ff, far from zero. The trim search does not see most of it. With a deliberate offset of +15 mV and then -15 mV the decision flips between codes 4 and 5 and between 11 and 12 at tt (4 and 5, 10 and 11 at ss; 3 and 4, 11 and 12 at ff), so the code the trim settles on lies within half a code of 8 at every corner. Half a code is about 3 mV, or 0.7 ps at the tank's zero-crossing slope at 4 GHz.

## Cause
When the strobe rises the held pulse has been on for only about 15 ps, and V_A is still falling towards the level that the gyrator leaves across the switches: node B keeps its state while A is shorted, so gm2 V_B flows through the switches. The sampler integrates over its aperture, by which time V_A is smaller. The sign of what is left follows V_B, so it depends on where the tank stood when the hold began.

## Fix
None needed while the trim's own step is larger than what the hold leaves. An earlier version of this note gave -8.3 mV at tt from the same deck before the strobes were shortened; the held voltage at the strobe moves with the exact strobe time, which is why it is no longer used as the figure.
