# Bias: fine steps settle in 1 to 2 ns with the servo feed

## What was seen

After a fine step from 0 to 1023 the frequency came within 0.02% of its final value 2.4 ns later at tt 25 C, 3.0 ns at ss 125 C, 3.8 ns at ss -40 C and 1.4 ns at ff -40 C (commit eb14e74). The tuning testbench allows about 0.3 ns plus one cycle and the loop testbench 1 ns. Steps of 1 LSB settled within 0.04 to 0.21 ns, steps of 32 LSB within 0.11 to 0.91 ns (quick decks with the tuning testbench's loads, schematic, pre-layout, run folder /work/runs/bias2/base).

## Cause

The servo loop rings after the step. With an ideal current source in place of the feed, a step of 20% in the rail current settled within 0.02% in 0.18 ns at tt (run folder /work/runs/bias2/ideal), so the oscillator and its rails are not the limit. With the feed, x moves 5 mV at the step and rings back with a period of about 0.8 ns, while 0.02% of f is about 30 uV on the sense network's drop of 113 mV.

## Fix

Partly fixed. The second stage went from 40 to 80 uA, the first stage's inputs and loads became twice as wide at the same 40 uA tail, and the Miller capacitor went from 100 to 35 fF. The step from 0 to 1023 then settled in 1.3 ns at tt, 2.3 ns at ss 125 C, 1.4 ns at ss -40 C and 0.8 ns at ff -40 C (run folder /work/runs/bias2/d3_long), and with the constant-gm core biasing the amplifier in 1.7, 1.5, 1.6 and 1.1 ns (run folder /work/runs/bias2/f1_settle). Miller capacitors of 25 fF and 100 fF (run folders /work/runs/bias2/d2 and d4) gave the same figures within 0.3 ns at tt, so the ringing is not set by the compensation capacitor alone. A nulling resistor of 2.5 kOhm in series with the Miller capacitor then damped the ringing. The step from 0 to 1023 settles in 0.64 ns at tt, 1.18 ns at ss 125 C, 1.07 ns at ss -40 C and 0.87 ns at ff -40 C, and steps up to 32 LSB within 0.34 ns (run folder /work/runs/bias2/e2). 1 kOhm gave less (0.89 ns at tt, 1.55 ns at ss -40 C, run folder /work/runs/bias2/e1) and 5 kOhm no more at tt (0.87 ns, run folder /work/runs/bias2/e3). The target of 0.5 ns is still missed for the large steps, and the loop's phase margin has not been measured with an AC run.
