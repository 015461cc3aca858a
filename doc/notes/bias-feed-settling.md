# Bias: vreg settles 11 to 16 ns after osc_en, not 3 ns

## Seen
After osc_en rises, vreg comes within 0.5 mV of its final value (averaged over 0.5 ns against the tank's ripple) 8.5 to 16.0 ns later at tt, ss and ff, -40 and 125 C, with the least and the largest load (regulator bench, commit f1172c1, schematic, pre-layout). The target was about 3 ns, and the benches read f from 4 ns after osc_en. The supply bench was re-timed to read f from 24 ns; the tuning, injection, buffer, loop and model benches were not re-timed and were not run on these cells.

## Cause
Three parts add up:
- The constant-gm core settles with a slow mode of about 1 ns: its positive loop gain is 1/(1 + ln 32), about 0.22, and its PMOS line and wide side carry 50 to 100 fF at tens of microamperes. Its start-up releases at a third of the final current, and the core current comes within 5% of its final value 5.5 to 12.3 ns after osc_en (start-up bench, tt, ss and ff, commit f1172c1) and longer to reach the 0.3 mV that vref needs.
- rail_reg slews vreg from zero through 200 pF, and its first stage swings from rail to rail on the way. That swing kicks vref through the input device (see "Bias: the regulator's input pair kicks the reference and takes the phase margin"), and the charge reaches the core through R6: with the bias held on from before osc_en, vref still needed 6 to 12 ns to recover (study decks on the text netlists of commit c299a07).
- vreg overshoots when vref overshoots during the slew, and rail_reg cannot sink current, so an overshoot decays only through the load.

## Fixes tried
- A start-up detector made of a copy of the core's diode stack against a resistor from en, sharpened by two inverters, releases the kick cleanly and no longer re-fires (an earlier single-device detector re-fired three times in the first 5 ns).
- Injecting the kick into the diode stack instead of pulling the PMOS line, capacitors on the PMOS line or the diode stack, and higher current densities in the core: none shortened the settling by more than 1 ns, and the higher densities took the PMOS stacks out of their headroom.
- A 50 kOhm filter on the reference input removed the overshoot but added 2 ns.

## Open
The settling is not fixed. Keeping the core of bias_cgm on while osc_en is low does not fix it either, because the regulator's own start kicks vref. A follower or a unity-gain buffer between bias_cgm and the regulator's input, or a current sink on vreg for the overshoot, are the next steps. Until then the benches must read f at least 20 ns after osc_en at every corner (24 ns in the supply bench).
