# Loop deck: operating point at full supply

## What was seen

With the regulated rail feed, a loop deck started from 0 V would wait 9 to 17 ns for vreg before its tank settles, so every run now starts from the operating point at full supply with osc_en high. At ss (band 6, fine 346, injection held off, cells of commit af7c61e, schematic) the whole loop deck found no operating point with a shunt of 10 GOhm on every node: dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient operating point stopped on "timestep too small". 500 DC iterations and a shunt of 1 GOhm failed the same way. The same deck with the divider replaced by its clock's wire load converged in dynamic gmin stepping, and so did the search deck at tt, ss and ff.

The logic's bridges also put the wrong codes on the pins at the operating point. They hold digital 0 until the logic's first values arrive 10 ps into the run, and the wrapper drives inverted, so band 63, fine 1023, inj_en and gate would stand high at the operating point. The regulator would settle for the rail current of fine 1023, and vreg would move when the preset arrived.

## Cause

The divider's TSPC stages leave nets with no DC path (see "dorilo_div: operating point and time step"). The supply ramp that the loop deck used before avoided the operating point.

## Fix

- Every deck of the loop bench shunts each node with 100 MOhm (`rshunt=1e8`, 500 DC iterations), which draws under 10 nA a node. The operating point then converges in dynamic gmin stepping at tt, ss and ff, in the search deck and in the loop deck.
- The wrapper drives each output bit that is low at reset true, and the deck gives those bits a bridge that inverts (out_low at vdd, out_high at 0). The bridges' starting 0 then stands for the reset level on every pin. In a 0.3 ns loop run at ss every code and control pin held its reset level from the operating point on, within 3 mV, and vreg did not move. osc_en stands at 0.637 V there, 28 mV below vdd, because bias_cgm's start-up resistor draws about 7 uA from it through the kit inverter.
- The tank is held 50 mV apart about its common mode (0.23 V at every corner) during the operating point and released at time zero. The former kick about 0.30 V left f 0.014% low 3 ns after the start at ss, against 0.006% about 0.23 V.
