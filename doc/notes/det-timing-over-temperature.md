# Detector: strobe and pulse timing at the ends of the temperature range

## Seen
benches/pulse_gen.sp and benches/sampler.sp were run with each corner's models, supply, resistor and capacitor scales at -40 and 125 C (schematic, decks of commit 5b2c193, cells of commit f1172c1, run outside CI). Until then their figures stood at each corner's own temperature only. Width code 10, times in ps between 50% points:

| corner | temperature | pulse width | reference edge to release | release to strobe_release | sampler aperture | release to decision |
|---|---|---|---|---|---|---|
| tt | 25 C | 16.3 | 54.8 | -6.5 | 9.4 | +2.9 |
| ss | -40 C | 20.2 | 63.5 | -5.9 | 14.6 | +8.7 |
| ss | 125 C | 24.3 | 73.5 | -9.8 | 12.2 | +2.4 |
| ss, 0.655 V | 125 C | 24.9 | 74.7 | -9.8 | | |
| ff | -40 C | 11.2 | 42.4 | -4.9 | 7.0 | +2.0 |
| ff | 125 C | 13.1 | 48.7 | -7.2 | 7.0 | -0.2 |

The decision is taken as strobe_release plus the sampler's aperture (the effective sampling instant after its clock). At each corner's own temperature it agrees with the 2.9, 2.4 and 2.1 ps of the injection document.

## Cause
The pulse width and the release delay are inverter delays, which grow by 20% and 16% from -40 to 125 C at ss. strobe_release is a replica of the release edge, but it moves 3.9 ps earlier against the release over that range, while the sampler's aperture shrinks by 2.4 ps. The two do not cancel, so today's skipped-cycle decision point moves by 6.3 ps at ss and 2.2 ps at ff between the ends of the range, against the 1 ps that the plan allows the detector between trims.

## Fix
None yet. These are the figures that the detector for the every-period loop has to be designed against. The proposed phase-lead detector bridges the pulse width and would drift by about 4 ps (design review, finding 34). A decision point that holds within 1 ps needs either a strobe whose delay tracks the release and the aperture together, or a correction in operation.
