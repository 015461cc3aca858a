# Oscillator: starting the tuning and supply testbenches from an operating point

## What was seen

With the servo feed, the tuning testbench failed with "frequency still moving" and "no oscillation", because it started from zero with uic and waited only 0.6 ns after osc_en. We changed it to run each fine code on its own, from an operating point with osc_en high and node A held at the kick, so that the servo starts settled. Every figure below is from the schematic (pre-layout), commit 4e42aa1, run folder /work/runs/t1.

- The plain operating point failed at ss 125 C: singular matrix on n.xosc.xgm2.n1#t (an internal node of a BSIM-CMG device), gmin and source stepping failed, every node NaN. bias_cgm and fine_dac alone converged.
- With rshunt=1e9 and gminsteps=0 the operating point converged through source stepping, but the first Newton attempt still printed "Warning: singular matrix" in bands 4, 5, 8 and 63 at ss 125 C. The shared run helper rejects any run that prints it, so those bands failed. noopiter, with or without gmin stepping, cleared band 4 and not band 5.
- From the operating point, the swing and the rail voltage ring together with a period near 0.65 ns. At ss 125 C, band 6, fine 0, f came within 0.02% of its final value 2.5 ns after the start (4.3 ns from a balanced operating point and a 0.3 V-sized kick), so the testbench waits 3 ns.

## Cause

The operating point is held with node A at the kick, where the gyrator sits far from its oscillating state. The warning comes from the first Newton attempt before source stepping, and the run then reaches its end time with sound waveforms.

## Fix

Open. The bands that converged without the warning settled in one run each (6.7 to 9.7 CPU s a band at ss 125 C). Either the run helper accepts a singular-matrix warning that source stepping recovered from, which is a change of a shared rule, or the start needs an initial state that avoids the first Newton attempt (for example .nodeset from a settled run). Until then the tuning testbench fails at ss 125 C for a reason other than timing.
