# inj_switch: V_A collapse at the operating width

## Seen
With 2 x 110 fins the switches leave 4.4% of the swing on node A just before the release at ss with width code 10, 5.0% with code 01 and 2.7% with code 11 (benches/injection.py, collapse_pct, the worst of the fifteen curve pulses, runs /work/runs/inj/ss_w10, ss_w01b and ss_w11, schematic). The worst pulses are those that start near a zero crossing of V_A, where V_B is near its peak. An earlier scratch deck at tt that centred the pulse on a peak of V_A read 4.7% at code 01 and 0.2% at code 10. Switches of 2 x 165 to 2 x 300 fins did no better at code 01 in that deck.

## Cause
Node B keeps its state while A is shorted, so the gyrator drives gm2 V_B into the switches, and the voltage left is about gm2 R_switch times V_B. The tank sits at 0.3 V, so the switch sees at most 0.4 V of gate drive, and its own gate charge lifts the tank common mode while it turns on, which raises its resistance. A pulse that starts near a peak of V_A must also discharge the tank, which takes a few R C.

## Fix
None at this core. The voltage left by gm2 V_B moves the phase after the release by a constant (about atan(gm2 R_switch), 2.5 degrees here), which the no-work point absorbs, so it does not limit the lock range. The lock range is limited by the tank's frequency shift while its swing recovers (see "Injection: the correction is lopsided because the tank's frequency follows its swing"). The switch must grow with gm2 and with the tank capacitance of a new core to keep both shares.
