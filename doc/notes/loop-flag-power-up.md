# Lock flag high at the operating point

The first measurement of the stand-in loop refused its record because the lock flag was high at time zero. At the operating point the XSPICE bridges hold every logic output low, and the wrapper drives its outputs inverted, so the flag reads high after its inverter until the logic's first outputs arrive a few picoseconds later. Every other logic output has the same power-up state, including inj_en, but none of them acts before the first reference edge.

The bench now reads the flag from the first reference edge on. The flag measurement still refuses a flag that is high at that edge.
