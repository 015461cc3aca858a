# Jitter bench: no operating point with the tank frozen

## Seen
The first frozen-phase noise deck (dorilo_osc with its loads, the tank and rail nets held by sources) found no operating point. Gmin and source stepping failed, every node ended as NaN and each of the 252 noise runs aborted. The same deck without the held nets failed in the same way (tt, cells of commit 557e3ef).

## Cause
Some nets have no dc path, for example the plates behind the bank's open switches. The transient benches never meet this because they start from zero with uic.

## Fix
The noise decks of benches/jitter.py put 10 GOhm from every net to ground (`.options rshunt=1e10`). The operating point then converges in about two seconds a phase. The shunts add 4kT/10 GOhm, about eight orders of magnitude below the drain noise of a gm_cell device.
