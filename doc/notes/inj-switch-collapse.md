# inj_switch: V_A collapse at the operating width

## Seen
On the resistor-fed core (2.3 mS gm2 a side, about 90 fF a node) the first switch sizing of 2 x 110 fins left 6.0% of the swing on node A just before the release at ss with width code 10 (benches/injection.py, collapse_pct, the worst of the fifteen curve pulses, run /work/runs/inj/new_sw110, schematic). The worst pulses are those that start near a zero crossing of V_A, where V_B is near its peak. On the earlier core (about 1 mS) the same switches left 3.9% at code 11 (run /work/runs/inj/ss_w11).

## Cause
Node B keeps its state while A is shorted, so the gyrator drives gm2 V_B into the switches, and the voltage left is about gm2 R_switch times V_B. The tank sits at 0.3 V, so the switch sees at most 0.4 V of gate drive, and its own gate charge lifts the tank common mode while it turns on, which raises its resistance.

## Fix
The switches grew to 2 x 252 fins and the pulse driver's output stage, its set and reset drivers by the same 2.3 (their pre-drivers by its square root). At ss and code 10 the collapse is now 3.2% (run /work/runs/inj/new_k23), and the peak correction of an early tank rose from 39 to 45 degrees. The larger driver delays the start of the pulse more than its release, so every width code is about 4 ps wider at tt and 5 ps at ss (benches/pulse_gen.sp, run folder /work/runs/inj/pg). What is left by gm2 V_B moves the phase after the release by a constant, about atan(gm2 R_switch), which the no-work point absorbs, so it does not limit the lock range. The lock range is limited by the tank's frequency shift while its swing recovers (see "Injection: the correction is lopsided because the tank's frequency follows its swing").
