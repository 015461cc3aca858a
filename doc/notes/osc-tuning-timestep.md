# Tuning testbench: runs stopped by "timestep too small"

## What was seen

In the CI run of commit 4731227 the tuning testbench stopped in band 30 at ff, -40 C with the doubled wire load, with "timestep too small". The reworked testbench (one ngspice run per band, steps of a fiftieth of the period) met the same abort in three places on the schematic cells of that commit:

- on osc_en or band0, in the first 15 ps of a run;
- on the bias line xosc.ibias_n, within 20 ps of the start, with step limits of 5 ps and more (tt, -40 C, band 63: all 8 step limits from 9.1 to 11.2 ps failed);
- on xosc.ibias_n again, several nanoseconds into a run, with steps of 5 to 11 ps (tt and ff, -40 C).

The failures depend on the exact step limit and stop time: a change of a few percent in either moves or removes them. method=gear failed in the same way, so trapezoidal ringing is not the cause.

## Cause

The code and control lines were driven through 1 kOhm into a few fF of gate, which makes sub-picosecond time constants next to steps of several picoseconds. The start from uic puts every node at 0 V under the full supply, and the first steps then grow to the full limit while the bias and the supply currents are still far from any steady state. Inside a run the aborts all name the bias line xosc.ibias_n, which drives the gates of about 1,500 fins. At fine 0 the idle cells of the fine DAC sit about 1 uV above vss, at ngspice's default voltage tolerance, and a larger tolerance removed the aborts seen in that phase. One abort also came at fine 1023 (band 60 at ff, -40 C), so that is not the whole cause, and why one step limit fails where a slightly shorter one runs is not understood.

## Fix

- Every code and control line is driven straight from its source.
- A source with breakpoints every 4 ps (0.37 ps off the picosecond grid, like the fine step and the stop time) holds the steps short for the first 120 ps. With it, 9 of 9 step limits from 4.1 to 8.1 ps started cleanly in the deck that failed above.
- The step limit is at most 7 ps, which only affects bands below about 3 GHz at fine 1023.
- vntol is 10 uV. In band 47 at ff, -40 C, 10 step limits from 4.6 to 7 ps ran clean with it, against 2 failures of 10 without.
- A run that still stopped with "timestep too small" was repeated with 0.8 times the step limit, at most twice. This repeat has since been withdrawn, because signoff voids a run whose output carries an abort (see "Tuning: a repeated run at ff -40 C leaves the band rows without a sign-off figure").

In the twelve conditions run on the cells of commit 4731227, two runs were repeated, both at ff, -40 C (bands 60 and 62, each clean at the shorter step). The figures above come from development decks of the tuning testbench on those cells (schematic, pre-layout).

The redesigned core of commit d840438 has no bias current line, yet in its twelve conditions three runs stopped in the same way, all at ff, -40 C (bands 57, 58 and 60, 1.7 to 5.5 ns into the run), now naming xosc.ibias_p, the gate line of the DAC's supply switch. Each was clean at the shorter step. The abort is therefore not tied to one node of either core, and every one seen came at -40 C.

## Later finding

The bias lines were never the cause. ngspice names the first node, in its own order, that fails the convergence check, and the bias lines come first in the core. The aborts inside a run came from steps longer than the logic edges of the deck, those of the out_buffer load in every cycle (1.7 to 3.4 ps for 0.5 V at ff, -40 C) and those of the fine DAC's code inverters at the fine step, which is why they depended on the exact step limit and came only at -40 C. The testbench now limits its step to 4 ps, and the runs of the twelve conditions on commits 5f5a3b5, 74aa7f5, cae8520 and 797174d had no abort. The note named above gives the runs.
