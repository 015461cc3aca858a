# Bias: start-up testbench stops at the enable edge with the new bias_cgm

## What was seen

benches/startup.py, run as a script at tt 25 C, ss 125 C and ff -40 C (commit 2a1803d, schematic, pre-layout), measured every start from the supply ramp, and the late case at 125 C. The late case stopped with "timestep too small" about 1 ns after the osc_en edge at tt 25 and -40 C, ss -40 C and ff -40 C, for example: `doAnalyses: TRAN: Timestep too small; time = 1.20082e-06, timestep = 1.25e-21: trouble with node "xenable.n_m0_d"`. The same deck with the earlier stand-in bias ran through.

| corner | supply start at -40 / 25 / 125 C (ns) | bias current at -40 / 25 / 125 C (uA) | late start at 125 C (ns) |
|---|---|---|---|
| tt | 844.0 / 806.3 / 751.4 | 128.14 / 126.05 / 119.85 | 1.3 |
| ss | 893.7 / not run / 776.8 | 109.42 / not run / 102.80 | 1.6 |
| ff | 815.9 / not run / 757.1 | 158.01 / not run / 148.98 | 1.0 |

On commit 18b802f, run by `signoff sim` with a startup entry added to a copy of signoff/dorilo.toml, only the late case at tt -40 C stopped, at 1.20103 us, with the same message.

## Cause

The solution vector holds a NaN, and ngspice cannot leave it. With `set ngdebug` the log shows "non-convergence, node xenable.n_m0_d is nan" at every retry. The node named is only the first node of the matrix that holds the NaN. With the inverter placed after bias_cgm in the deck, the same run stopped at the same time naming xbias.d.

The run had just taken a 176 ps step while the bias current rose from 85 to 106 uA, about 1 ns after the edge, where the core's loop regenerates. The next step did not converge and left a NaN. The retries evaluate the BSIM-CMG devices at the last iterate, not at the last accepted point, so even steps of 1e-21 s fail, and ngspice gives up. A larger iteration limit (itl4=100) changed nothing. The kit NMOS returns NaN when its terminals are driven to about 1 kV (single device, transient, at -40, 25 and 125 C, none at 300 V), so a Newton iterate thrown far out on the long step is the likely source. Which device gave the first NaN was not found.

The cell is not at fault. With short steps it settles to the same current in every case, and whether a run stops depends only on its step history (the failing corners moved between the two commits).

## Fix

The enable source of the late case holds a point every 20 ps for 5 ns after its edge. Each point is a breakpoint, so the step stays at 20 ps or less while the bias starts. With it the late case ran at tt, ss and ff from -40 to 125 C (-40, 0, 25, 85 and 125 C each), and the start times moved by 0.07 ns at most against the runs with long steps that did not stop. A maximum step of 0.1 ns over the whole run also ran through but cost 20 CPU seconds for one late case instead of about 3.5. Tighter truncation error (trtol 1 or 3) and trap also ran through at tt -40 C, but they do not bound the step where the bias starts, so they were not taken.

The bias_cgm of that commit was a Vgs/R reference with a constant-gm core; the cell that replaced it ("Bias: regulated feed supply") keeps the bench and its breakpoints.
