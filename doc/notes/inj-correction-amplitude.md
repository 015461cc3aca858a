# Injection: the correction is lopsided because the tank's frequency follows its swing

## Seen
The correction curve of benches/injection.py is far from the clean reset the plan assumed. On the earlier core at ss (width code 10, 2 x 110 fins, run /work/runs/inj/ss2, schematic) a tank that was behind the release was corrected by more than its error (-110 degrees at -55 degrees), while a tank that was ahead was corrected by at most 35 degrees (at +60 degrees) and by only 5 degrees at +89 degrees. At tt (run /work/runs/inj/tt_curve) the early side stopped at 17 degrees. On the frozen resistor-fed core with the resized switches (run /work/runs/inj/final_ss) the early side reaches 45 degrees and the late side -104 degrees at -59 degrees.

A first version of the testbench read the phase 0.2 to 1.4 ns after the release and saw a nearly complete reset (run /work/runs/inj/dev/curve1). The difference builds up over the next 1.5 ns.

## Cause
The switches collapse V_A while node B keeps its state, so the tank restarts from the release with the swing that V_B held, which is the old swing times the cosine of the tank's phase at the start of the pulse. A tank with less swing runs faster in this gyrator core. A free-running record of the earlier core at ss shows the cycles after a pulse at +1.4%, +1.5%, +0.8% and +0.4% above the settled frequency (run /work/runs/inj/dev/pull, file pull2.txt), which adds tens of degrees of phase while the swing grows back. The gain is always ahead, so it adds to the correction of a late tank and takes from the correction of an early one. The tank advances by omega tau during the pulse, so the width code moves the phase at which the swing is kept and with it the balance between the two sides.

## Consequence
The lock range is set by the early side and by how far the curve reaches before the polarity flips. The correction curve written by the testbench is measured from the settled tank before the next pulse, so the model sees this behaviour.

## Fix
None in the injection path. The slope of frequency against swing belongs to the core.
