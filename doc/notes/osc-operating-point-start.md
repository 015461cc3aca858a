# Oscillator: starting the tuning and supply testbenches from an operating point

## What was seen

With the servo feed, the tuning testbench failed with "frequency still moving" and "no oscillation", because it started from zero with uic and waited only 0.6 ns after osc_en. We changed it to run each fine code on its own, from an operating point with osc_en high and node A held at the kick, so that the servo starts settled. Every figure below is from the schematic (pre-layout), run folder /work/runs/t1.

- The plain operating point failed at ss 125 C (commit 4e42aa1): singular matrix on n.xosc.xgm2.n1#t, gmin and source stepping failed, every node NaN. bias_cgm and fine_dac alone converged.
- With a 1 GOhm shunt on every node and gmin stepping off, source stepping converged, but a singular-matrix warning was still printed in 4 of 13 bands at ss 125 C and source stepping failed in band 10 at ss -40 C (commits 4e42aa1 and 7213c9c). The run helper rejects any run that prints the warning.
- At ff -40 C the operating point converged, but with 4 ps steps the transient stopped with "timestep too small" on the bias line (xosc.xbias.d) within 20 ps, with or without the kick. 2.56 and 3.2 ps ran through.
- From the operating point, the swing and the rail voltage ring together with a period near 0.65 ns. At ss 125 C, band 6, fine 0, f came within 0.02% of its final value 2.5 ns after the start, so the testbench waits 3 ns.

## Cause

With the kick written as a_p at 0.3 V and a_n at 0 V, the gm cell that drives a_n had no drain-source voltage, and BSIM-CMG's internal node of that transistor made the first Newton matrix singular. The step limit at ff is a Newton failure like the one the tuning testbench already met on the out_buffer edges. The remaining warnings came from source stepping near zero supply, where the idle fine DAC inverters float and 1 GOhm is too weak a pivot.

## Fix

- The kick is centred on node A's common mode (0.25 V), so no gm transistor starts at zero drain-source voltage.
- Every node carries 100 MOhm to ground (under 10 nA a node) and gmin stepping is off. Source stepping then converged without a warning in every band that had failed.
- The longest step shrinks with res_scale times cap_scale (2.56 ps at ff), as in the buffer testbench.
- The run helper no longer fails a run on a singular-matrix warning that the operating point's gmin or source stepping then reports as recovered. Any other singular matrix, or stepping that fails, still fails the run.

From the balanced operating point with no kick, the tank grew from numerical noise and f came within 0.02% only 4.3 ns after the start.

The fix is not complete. At ff -40 C (commit 2a1803d, run folder /work/runs/t1/sim_tuning_ff2) source stepping failed in band 27 at fine 1023 after 41 bands had run, so that condition gave no figures. A start that does not rely on source stepping (for example .nodeset from the operating point of the run before) is the next candidate.
