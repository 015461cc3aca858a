# Jitter bench: the samplers pulled the tank while strobed

## Seen
The first realignment runs of benches/jitter.py (cells of commit 557e3ef, tt, band 16, fine 512) gave a realignment factor of 0.57, then -0.40 and 1.38 as the run changed, and the lattice of tank crossings between pulses did not fit one frequency (4 ps rms residual against 5 fs in the kick run). The tank's half period grew from 125.4 ps to 127.5 ps for the 2.1 ns that the strobes were high, at every reference edge, pulsed or skipped. That is a 1.6% pull and a phase step of about 33 ps (48 degrees) each reference period, which is as large as the correction a pulse can make, so the detuned runs never locked.

## Cause
An evaluating sampler loads its inputs more than an idle one. The strobes were high for half of the reference period, so the samplers on A and B added capacitance to the tank for half of every period.

## Fix
pulse_gen now makes short strobes (commit ee42701). The bench itself no longer assumes the free-running frequency: a first run with the strobes running and one pulse measures the mean frequency over a whole reference period and the delay from reference edge to release. The realignment run then places its first release on a crossing of the free-running tank, sets the reference 0.3% off the mean frequency, and cuts the crossing record at skipped edges as well as at pulses. On the cells of commit 557e3ef at tt the bench then gave a realignment factor of 1.46: each pulse removes the error and overshoots by about half of it.
