# Bias: the regulator's input pair kicks the reference and takes the phase margin

## Seen
With vref from bias_cgm wired straight to the input device of rail_reg's error amplifier, the AC loop gain (loop broken at fb, resistive loads of 400 and 1000 Ohm, study decks on the text netlists that preceded commit c299a07) had phase margins of -37 to 24 degrees at tt, ss and ff, against 37 to 51 degrees with an ideal source in place of vref. A 10 pF capacitor on vref brought the margins back to the ideal source's. In transient the regulator then rang with a period of about 2 ns and pulled vref by up to 25 mV.

## Cause
vref is the gate of a PMOS diode pair on the core's resistor R6, fed by a copy of the core current. Its impedance is 3.8 kOhm at DC and rises to about 11 kOhm between 0.4 and 1 GHz, where the core's own loop no longer holds R6's node. The input device on vref sits on the output side of the mirror-loaded first stage, so its gate-drain capacitance carries the first stage's output swing into vref (a Miller current), and its gate-source capacitance carries the tail's swing. Near the loop's unity gain (200 to 700 MHz) vref then moves with the feedback and adds phase lag. The charge also flows through R6 into the core, which recovers with its slow mode (about 1 ns).

## Fix
rail_reg filters its reference input with Rf (20 kOhm) and Cf (40 fF): above about 200 MHz the input device's gate sees Cf instead of the core, and the filter adds phase margin. Four times the core and reference currents (R6 from 10.8 to 2.7 kOhm) lowered vref's impedance in step. With both, the margins are 45.6 to 72.8 degrees with the oscillator as load (regulator bench, tt, ss and ff, -40 and 125 C, commit f1172c1; see "Bias: regulated feed supply").

Tried and withdrawn:
- A cascode on both input devices, biased from a resistor drop below vdd: the margins fell to 0 to 26 degrees without the filter.
- vref on the diode side of the mirror, with the first stage driving an NMOS that pulls the pass gate: the kick went, but the first stage's output is referred to vdd while that NMOS is referred to vss, and dvreg/dvdd rose to 0.04 to 0.10.
- NMOS followers on vref and fb into a PMOS input pair: the first stage's output could not rise above its tail (about 0.35 V), too low to drive the pull-down of the pass gate at the largest load.
- A fixed sink on the pass gate with the second stage pushing against it: the loop gain no longer scaled with the load, and the pass-gate pole fell below the unity gain at light load (margins 2 to 47 degrees).
