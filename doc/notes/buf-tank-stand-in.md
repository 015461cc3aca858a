# out_buffer: bench on a tank stand-in

## What we saw
The buffer bench was first built around dorilo_osc, with a short search for the band and fine code that gives 4.5 GHz. Without mismatch it works: at tt band 14 and fine 647 give 4.502 GHz and the buffer's duty is 50.00%, at ss band 2 and fine 934 give 4.503 GHz and 50.24% (oscillator and out_buffer, schematic, pre-layout). With a 10 mV sigma threshold offset on every transistor of the oscillator as well, at tt with the nominal code, 11 of the 30 seeds did not oscillate and the others ran anywhere from 2.4 to 5.3 GHz.

## Cause
The offsets reach the oscillator's current. In the operating point with the oscillator enabled, the supply current of dorilo_osc ranged from 0.18 to 1.65 mA over six seeds against 0.81 mA without mismatch, and the bias line moved from 162 to 257 mV. The constant-gm bias develops only a few tens of millivolts across its resistor, so a 10 mV offset on one of its single devices moves the bias current by tens of percent.

## Fix (withdrawn)
Until the oscillator holds its frequency and amplitude under mismatch, the bench drives inp and inn with antiphase sines at 4.5 GHz through 1.1 kOhm (the tank impedance 1/gm for the gyrator's 0.9 mS), with 0.30 V common mode and the single-ended swing of the nominal oscillator at 4.5 GHz (93 mV at tt, 48 mV at ss, 112 mV at ff). The stand-in agrees with the oscillator at ss: with the oscillator at nominal devices and mismatch on the buffer alone, the 30 seeds gave 48.96% to 51.32% (sigma 0.60%), against 48.99% to 51.38% (sigma 0.61%) from the stand-in.

The stand-in has since been withdrawn. The buffer bench now drives out_buffer from dorilo_osc with every instance of both, and of the oscillator's loads, under mismatch, and each seed finds its own band and fine code before the duty is measured. A seed that does not oscillate or cannot reach 4.5 GHz fails the bench.
