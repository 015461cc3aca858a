# Buffer and jitter benches: start from the operating point

## What we saw
With the rails fed from vreg, a run that starts from zero with `uic` waits 11 to 16 ns for the bias and vreg, so the buffer bench (benches/buffer.py) and the jitter bench (benches/jitter.py) now start every transient from a DC operating point with osc_en high. Node A is held apart by `.ic` through the operating point and released at time zero. Four problems came up on the way, all in decks of the buffer bench on the cells of commit af7c61e (schematic, pre-layout).

- The operating point failed in gmin and source stepping at tt and ff without mismatch, and in some seeds at ss, with every node ending as NaN. Without out_buffer, the same deck converged.
- With gmin stepping left on, 9 of 30 seeds at ss failed in gmin stepping and then converged in source stepping. `spice.run` still stopped them, because the log holds the line "gmin stepping failed".
- At ff the first steps after the release stopped with "timestep too small" at xosc.xbias.enb (nominal and seeds 1 and 2, 4 ps steps). With 1 ps steps, or with a smaller kick, the same decks ran.
- From the operating point the duty took much longer to settle than the frequency. Over seven seeds at ss the duty of eight cycles was within 0.3% of its final value at 3 ns, 0.15% at 4 ns and 0.07% at 5 ns. With node A held at 0.45 and 0.15 V it was still 1.3% off at 3 ns (nominal).

## Cause
- At DC each self-biased stage of out_buffer sits at its own trip point, and the blend, pre-driver, driver and port inverters follow with a gain near 25 each. Newton steps on that chain leave the rails, as "out_buffer: operating point that does not converge" describes.
- ngspice tries gmin stepping first and logs its failure before source stepping succeeds.
- The failing step is probably a Newton iterate thrown far out on a 4 ps step while the tank is released, as in "Bias: start-up testbench stops at the enable edge".
- Each self-biased stage must move its mean input off its dc trip point once the tank swings. The first stage does so through 500 kOhm, with a time constant of about 1.4 ns at ss. A large kick also charges the input capacitors far from their running charge.

## Fix
- The blend node z of out_buffer is held at 0 V through the operating point with the tank nodes, and released with them. The operating point then converges in source stepping in every case tried (30 seeds and nominal at ss, nominal and seeds 1 to 8 and 29 at tt and ff).
- `.options itl1=500 rshunt=1e10 gminsteps=0`: no gmin stepping, and 10 GOhm from every net to ground for the floating nets of the idle samplers, the bank and the prescaler.
- A constant source (code_low in the buffer bench, a loaded breakpoint source in the jitter bench) holds a point every 1 ps for the first 40 ps, which keeps the step at 1 ps while the tank is released.
- The buffer bench kicks node A by 50 mV (0.325 and 0.275 V), waits 4.5 ns before its duty window, and repeats a run still moving with the settle doubled. The jitter bench holds node A 50 mV either side of 0.25 V, where the rails draw about what the running tank draws, since it does not measure duty.
- The buffer bench of this change ran past the sign-off configuration's 30 minutes at ss (see "Buffer bench: cost from the operating point").
