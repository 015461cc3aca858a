# Bias: the regulator bench's operating point with the oscillator as load

## Seen
The AC runs of the regulator bench need an operating point of dorilo_osc with osc_en high. With the samplers, the output buffer and the injection switch on the tank (as in the tuning bench), ngspice ended in "Dynamic gmin stepping failed" with every node at NaN (tt 25 C, commit c299a07). Without them the point converged, but at ss -40 C and 0.660 V it either printed "singular matrix" during gmin stepping (the bench's ngspice helper treats that as a stop) or gave up in gmin stepping.

## Cause
Not found for the next stages; the dynamic latches of the samplers and the output buffer have no unique DC state with the tank at rest. At ss -40 C the core's diode stack starts far from its final point with the nodesets then used.

## Fix
- The AC runs put tuning's capacitors in place of the next stages; the settling runs keep the real next stages.
- Nodesets on vref and the NMOS bias line besides the core's lines, vreg and the pass gate, and 500 DC iterations (itl1) instead of 100.

At the operating point the tank rests (a_p = a_n), and the oscillator draws 0.80 to 0.86 mA at tt 25 C, against 1.23 to 1.41 mA while the tank oscillates (regulator bench, settling runs, commit f1172c1). The bench therefore also runs a heavy case with 750 Ohm added on vreg.
