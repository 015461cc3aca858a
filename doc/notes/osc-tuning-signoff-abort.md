# Tuning: a repeated run at ff -40 C leaves the band rows without a sign-off figure

## What was seen

In the sign-off run of commit 1aaa84b (a clean clone, `.ci/run`), the first run of band 44 at ff, -40 C stopped with "timestep too small" on xosc.ibias_p at 4.74 ns. The tuning bench repeated it at 0.8 of the step, measured the band (3.124 to 3.659 GHz) and printed every figure of the condition (low 2.416 GHz, high 11.68 GHz, overlap 86.4%). signoff voided that condition's run all the same, because the bench's output carried the ngspice abort, and band_low, band_high and band_overlap had no value there. The fault on the bank's top capacitors then could not show a passing band_low turning to a failing one.

## Cause

The step the bench starts with at ff (period/50 of the band, about 5.3 ps near 3.8 GHz) is still long enough for ngspice to give up on the bias line now and then. A retry mends the figure but not the run, since signoff rightly takes any ngspice abort as voiding it.

## Status

Not fixed. The bench must start at ff with a step that does not abort (the repeated run used 4.2 ps), so that no retry is needed; the CPU cost at ff rises with it. The three band rows and the fault stand in signoff/pending until then.
