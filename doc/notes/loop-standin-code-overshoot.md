# Loop stand-in: code decode failed on inverter overshoot

The first free-running run of the loop bench on the behavioural stand-ins stopped at 23 ps with "timestep too small". The log showed the stand-in's frequency law taking the square root of a negative number. The band code is decoded from the band pins, which are driven by kit INVx1 cells. When the logic's outputs first switch, the inverters overshoot the rails and Newton iterations try node voltages far outside them, so the decoded band went far below zero.

We clamp the decoded band and fine codes to their ranges and keep the square root's argument at one or more. The transistor deck has no such decode, but the bench caught the failure as it should: ngspice exited with an error and the bench stopped with a non-zero status.
