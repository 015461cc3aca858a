# Loop phase read inside the injection pulse

In the first stand-in runs we read the output phase at the first clk_out rising edge after each reference edge. The pulse follows the reference edge within a few tens of picoseconds and holds node A at zero for its whole width, so clk_out sits near mid-rail while it is closed. When the tank locks with a rising crossing at release, that first edge falls inside the pulse, and its time depends on the residual voltage across the switch. The phase read there can move by up to a pulse width (about 14 degrees at 4 GHz for 10 ps), which is larger than the 5 degree lock tolerance.

We now read the phase half a reference period after each edge. That is eight output cycles at N = 16, so the phase value is unchanged, and the edge read is far from any pulse. The phase of a skipped cycle then includes one and a half reference periods of free-running drift, which is what the lock criterion should see.

Later the read moved to one output cycle after each edge (250 ps at 4 GHz), still clear of the pulse. At mid-period the skipped cycle carries one and a half periods of free-running drift and a pulsed cycle half a period, so a tracker that holds the skipped crossing 3.8 ps after the release (run a2_tt) showed the skipped cycles about 10 degrees from the pulsed ones. One output cycle after the edge, the skipped cycle carries the one period that its sampler judges.
