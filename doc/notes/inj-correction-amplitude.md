# Injection: the correction is lopsided because the tank's frequency follows its swing

## Seen
The correction curve of benches/injection.py at ss (band 1, width code 10, run /work/runs/inj/ss2, schematic) is far from the clean reset the plan assumed. A tank that is behind the release is corrected by more than its error (-110 degrees at -55 degrees), while a tank that is ahead is corrected by at most 35 degrees (at +60 degrees), and by only 5 degrees at +89 degrees. At tt (run /work/runs/inj/tt_curve) the positive side stops at 17 degrees. The phase read just after the release (0.2 to 1.4 ns) still showed a nearly complete reset. The difference builds up over the next 1.5 ns.

## Cause
The switches collapse V_A while node B keeps its state, so the tank restarts from the release with the swing that V_B held, which is the old swing times the cosine of the tank's phase at the start of the pulse. A tank with less swing runs faster in this gyrator core. A free-running record at ss shows the first cycles after a pulse at +1.4%, +1.5%, +0.8% and +0.4% above the settled frequency, which adds tens of degrees of phase while the swing grows back. The gain is always ahead, so it adds to the correction of a late tank and takes from the correction of an early one. The pulse width moves the phase at which the swing is kept (the tank advances omega tau during the pulse), so the balance between the two sides depends on the width code and the corner.

## Consequence
The lock range is set by the early side. With the operating pattern at ss the tank holds +0.41% and -0.38% (runs in /work/runs/inj/ss3). The correction curve written by the testbench is measured from the settled tank before the next pulse, so the model sees this behaviour.

## Fix
None in the injection path. The swing-to-frequency slope of the core is what needs to fall. A wider pulse keeps more swing for an early tank and less for a late one, which moves the balance but not the sum.
