# Start-up bench: supply current rings under trap

## Seen
With a running stand-in for bias_cgm (a resistor and a diode-connected NMOS switched by ibias_p, kept in the run folder and never committed), the late-enable case of benches/startup.py failed at tt at every temperature with "the bias current has not settled". The current read through the bias's own supply source alternated from step to step between 17.2 and 12.9 uA for the whole microsecond after the enable edge, around a mean of 15.1 uA, while every node voltage was still.

## Cause
The trapezoidal rule does not damp the current of a capacitor after a fast edge, and the run took fixed 1 ns steps once the circuit was quiet, so the error in the capacitor currents on the supply node kept its size and flipped sign every step. The voltages stayed correct.

## Fix
The start-up decks use `.options method=gear`. With it the same stand-in settled to 15.06 uA at tt 25 C, 4.1 ns after the enable edge, and the leakage read on today's bias_cgm fell from 0.014 to 0.001 uA in the same case. The oscillator benches keep trap.
