# Model bench: a repeated run leaves the model rows at tt without a sign-off figure

## Seen
In the CI run of commit dbe9e5c (`.ci/run` on a clean clone, SIGNOFF FAIL) the model bench's realignment run at tt stopped with "timestep too small" at 3.91 ns, the first pulse, naming osc_en. The bench repeated it with 100 MOhm on every node, gmin stepping and reltol 1e-4, the repeat ran through and the bench printed every figure, but signoff voided the run because the bench's output carried the ngspice abort. jitter, jitter_stretch and the model rows then had no value at tt. In a single-bench run at ff on commit 4a47e50 the strobed free run and the realignment run had failed their operating point (source stepping failed) and were repeated; signoff kept those figures, because that message is not an abort.

The tuning bench met the same rule before ("Tuning: a repeated run at ff -40 C leaves the band rows without a sign-off figure"), and its repeat was withdrawn then.

## Cause
Two separate weaknesses of the reference decks (the strobed free run and the realignment run, which hold pulse_gen and the samplers):
- With 10 GOhm from every node to ground, the operating point at ff failed in source stepping, naming band0 (cells of commit be741f9).
- The step limit of 40 steps a cycle (6.2 ps at 4 GHz) is longer than the fastest edges of pulse_gen, whose release path gained two inverters of 112 and 98 fins in commit be741f9. The tt deck stopped at 3.91 ns at 6.2 ps and at 5 ps, and ran through at 2 ps, with 100 MOhm shunts, or with the reference edge moved 1 ps later. With 100 MOhm shunts and 6.2 ps steps the ff deck still stopped, 19.3 ns in, naming band0; at 4 ps and at 2 ps it ran through.

Driving the code lines straight from their sources, the tuning bench's first fix, did not remove the ff abort with 100 MOhm shunts and 6.2 ps steps (it moved to 21.2 ns, naming xosc.xbias.enb); it was not taken in.

## Fix
- Every transient of the model bench shunts each node with 100 MOhm (`rshunt=1e8`, as in the loop bench), which draws 7 nA at 0.7 V.
- The two reference decks step at 2 ps (125 steps a cycle at 4 GHz), as the loop bench does, which also resolves the 16 ps pulse.
- A run that stops is no longer repeated: any abort fails the bench.

The debugging decks were copies of the failing runs' decks with one option changed each (schematic, pre-layout).
