# Buffer bench: ngspice stops with "timestep too small"

## What we saw
The buffer bench's runs of the oscillator with its loads stopped early with "timestep too small" at the bias node (xosc.ibias_n), while ngspice still exited with 0. It happened with the full supply applied at time zero (tt, 15 ps into the run), with a 6.3 ps maximum step in band 0 at tt (6.9 GHz), and with a 4 ps step in band 0 at ff (10 GHz, 3 ns into the run).

## Cause
The maximum step was set from the 4.5 GHz target, but a run visits faster bands, where 25 steps or fewer per cycle are too coarse for the bias node and its large devices. Applying the whole supply at once to an all-zero start does the same through the first picoseconds.

## Fix
The supply ramps over 100 ps in every run that starts from zero. The step is at most 1/40 of the period of the fastest band a run can visit: for the band-plan run 1/40 of the period at 10 GHz divided by res_scale and cap_scale (band 0 reaches 6.9 GHz at tt and 10 GHz at ff), and for a search 1.2 times the nominal frequency of its highest candidate band, never above 4 ps. `spice.run` checks that each run reached its end time.
