# Tracker decisions too close to call

In the development deck the tracker settled to a dither between two adjacent fine codes, and the bench counted three of seven decisions as wrong. In every one of them the tank's zero crossing was between 0.07 and 0.56 ps from the release replica. That is below what a sampler can resolve, and the stand-in sampler's switch opens when the strobe passes 0.40 V while the bench takes the strobe's time at mid-rail. The decisions were noise around a correct lock, not a tracker fault.

A decision is now judged wrong only when the crossing is more than 1 ps from the release, the sampler's offset budget after trim. Closer ones still count as decisions. With this dead band the same record gives seven decisions and none wrong.

The 1 ps figure was the stand-in's. The transistor bench now takes the dead band the sampler is stated to have, its aperture residual and its trim residual, and judges against the release inferred from the pulse rather than the strobe (see "Tracker decisions judged against the release strobe").
