# inj_switch: V_A in hold mode is not exactly zero

## Seen
benches/sampler_trim.sp holds V_A with a pulse in hold mode and searches the trim code twice, with a deliberate offset of +15 mV and of -15 mV in series with sampler_a. On the frozen core with the committed switches (schematic, run folder /work/runs/inj/trim/new) the decision flips between codes 3 and 4 and between 10 and 11 at tt, between 6 and 7 and between 11 and 12 at ss, and between 5 and 6 and between 11 and 12 at ff. The two searches should sit symmetrically about code 8, so the trim takes in about one code of offset from the hold itself at tt and ss, of opposite sign, and half a code at ff. One code is about 6 mV, 0.8 ps at the tank's zero-crossing slope at 4 GHz. V_A read at the 50% point of strobe_release is +7.2 mV at tt, -5.6 mV at ss and -7.5 mV at ff.

On the earlier core (run folder /work/runs/inj/trim) the same searches sat within half a code of 8 at tt, ss and ff, while V_A at the strobe read -30.4, -1.8 and +33.4 mV.

## Cause
Node B keeps its state while A is shorted, so the gyrator keeps driving gm2 V_B into the switches, and V_A settles to a small voltage of the sign of V_B. When the strobe rises the held pulse has been on for only about 15 ps and V_A is still falling, so the voltage at the strobe is not what the sampler integrates over its aperture. The sign follows V_B, so it depends on where the tank stood when the hold began.

## Fix
None. The offset taken in is about the trim's own step. Averaging two trims taken with opposite polarity (the logic reads the polarity from sampler_b) would cancel it. A first version of this note gave -8.3 mV at tt from the same deck on the earlier core before the strobes were shortened; that figure is withdrawn.
