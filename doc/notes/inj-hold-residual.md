# inj_switch: V_A in hold mode is not exactly zero

## Seen
In benches/sampler_trim.sp (schematic) V_A at the strobe of a held pulse is -8.3 mV at tt, 2.0 mV at ss and 4.6 mV at ff, not zero. It decays slowly while the pulse lasts.

## Cause
Node B keeps its state while A is shorted, so the gyrator keeps driving gm2 V_B into node A. That current flows through the 45 Ohm of the switches and leaves a voltage of the sign of V_B, so its size and sign depend on where the tank stood when the hold began.

## Fix
Not applied. The trim absorbs this voltage as if it were sampler offset, which is worth about 2 ps at the tank's zero-crossing slope at 4 GHz. Stronger switches shrink it only in proportion to their resistance.
