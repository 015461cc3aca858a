# Jitter bench: time step collapse at start-up

## Seen
At ff the kick run of benches/jitter.py stopped at 10.7 ps with "timestep too small" (trouble with node osc_en) at a maximum step of 3.9 ps, while the free runs at 3.1 ps went through (frozen core of commit d840438). Later, with the realignment run's maximum step raised from 6.25 ps to 7.8 ps, its first run stopped at 0.73 ns at ff in the same way.

## Cause
The charge tolerance: with the default chgtol of 1e-14 C the few-femtofarad nets cannot meet the local error test while everything starts from zero with uic. The loop deck met the same stall in pulse_gen.

## Fix
Every transient of the bench runs with `.options chgtol=1e-16`, and the realignment run stays at 40 steps a cycle (6.25 ps). The step of 32 a cycle was withdrawn.
