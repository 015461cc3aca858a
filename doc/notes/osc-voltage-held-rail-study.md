# Oscillator: a voltage-held rail feed, studied

We replaced the rail feed with an ideal source V_feed behind a series resistance R_s to each rail (rail1 to gm1, rail2 to gm2 and neg_res). In this scheme the band and fine codes would tune V_feed. The question was whether a stiff rail clears the early side of the correction curve ("Injection: the early side of the correction curve and the rail"), and what the calibration would then have to cover. This was a study only, and no cell was changed.

Every figure below is from the schematic (pre-layout), on the cells of commit 6535249 (neg_res 42 fins, pulse_gen as committed, width code 10). R_s is a fixed value and is not scaled with res_scale. The study cell, its decks and scripts are not in the repository.

## Setup
- In the study copy of fine_dac, the supply switch, the fixed shares and the switched-resistor DAC are replaced by an ideal source and R_s to each rail. The gm_cell rail capacitors and the wire loads stay.
- Correction curve: `benches/injection.py --curve-only`, unchanged, with the environment of the injection bench at ss (0.665 V, 125 C, res and cap scale 1.2). So that the bench can choose a band and fine code, the fine code trims the ideal source by 20 mV over 1023 codes. The V_feed in the tables is the value at the chosen code.
- Frequency against V_feed: a free-running deck with the tuning bench's loads (inj_switch held open, both samplers, out_buffer with 1 fF), its start (kick of 0.3 V, uic) and its solver options. V_feed is stepped down in one run per band and condition. The deck waits 2 ns after each step and then counts 8 whole periods between rising crossings. The two halves of every window agree within 0.002%. The time step is 1.67 ps in band 0, 2.5 ps in band 32, 3.33 ps in band 63 and 3.64 ps in the 4 GHz runs (at least 43 steps a cycle at the fastest point, 68 at 4 GHz). R_s is 45 Ohm. The supply is 0.70, 0.665 and 0.735 V at tt, ss and ff.

## Correction curve at ss 125 C (4.5 GHz, N = 18)
The early peak is read at the largest early error that the curve sampled. On every row below the curve still rises there, so the peak is a lower bound. The late peak is the last point before the polarity flips.

| feed | band | fine | V_feed (V) | early peak (deg) | last early error (deg) | late peak (deg) | no-work (deg) | collapse (%) | curve_every_pulse_pct |
|---|---|---|---|---|---|---|---|---|---|
| resistor feed (cells as committed) | 4 | 647 | | 45.7 | 83.4 | 109.5 | 6.4 | 3.16 | 0.705 |
| R_s 30 Ohm | 4 | 521 | 0.479 | 86.9 | 89.4 | 76.4 | 3.2 | 3.14 | 1.178 |
| R_s 45 Ohm | 4 | 513 | 0.487 | 78.1 | 83.8 | 82.8 | 3.4 | 3.14 | 1.150 |
| R_s 60 Ohm | 4 | 512 | 0.495 | 76.9 | 86.6 | 102.6 | 3.6 | 3.14 | 1.187 |
| R_s 1 Ohm | 7 | 535 | 0.495 | 78.2 | 82.3 | 77.9 | 4.6 | 3.80 | 1.195 |
| R_s 30 Ohm | 7 | 795 | 0.513 | 74.1 | 85.5 | 118.7 | 4.8 | 3.82 | 1.144 |
| R_s 45 Ohm | 7 | 868 | 0.522 | 71.3 | 87.4 | 107.0 | 5.1 | 3.82 | 1.101 |
| R_s 60 Ohm | 7 | 483 | 0.531 | 67.9 | 89.3 | 110.7 | 5.4 | 3.81 | 1.047 |

Band 4 needs V_feed 0.48 to 0.50 V, near the low end of the window found below (0.488 V). Band 7 sits at the V_feed the window would use (4.5 GHz falls at band 6.3 at 0.515 V, ss 125 C). In band 7 the early peak falls steadily with R_s, from 78 degrees at 1 Ohm to 68 at 60 Ohm. Only R_s of 45 Ohm or less keeps the 71 degrees that 1% needs with a pulse every period.

## Frequency against V_feed (R_s 45 Ohm)
f in GHz. At ss -40 C, band 63 stopped at 0.46 V.

| band | V_feed (V) | tt -40 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | max/min |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.46 | 4.828 | 6.834 | 3.589 | 5.064 | 6.365 | 9.001 | 2.51 |
| 0 | 0.50 | 6.528 | 8.130 | 4.901 | 6.075 | 8.545 | 10.638 | 2.17 |
| 0 | 0.52 | 7.397 | 8.774 | 5.578 | 6.580 | 9.649 | 11.448 | 2.05 |
| 0 | 0.54 | 8.269 | 9.414 | 6.261 | 7.083 | 10.753 | 12.249 | 1.96 |
| 0 | 0.58 | 10.003 | 10.669 | 7.626 | 8.076 | 12.934 | 13.815 | 1.81 |
| 32 | 0.46 | 1.573 | 2.305 | 1.065 | 1.557 | 2.321 | 3.404 | 3.20 |
| 32 | 0.50 | 2.170 | 2.769 | 1.485 | 1.884 | 3.183 | 4.067 | 2.74 |
| 32 | 0.52 | 2.476 | 3.001 | 1.701 | 2.050 | 3.622 | 4.399 | 2.59 |
| 32 | 0.54 | 2.785 | 3.234 | 1.921 | 2.215 | 4.063 | 4.729 | 2.46 |
| 32 | 0.58 | 3.403 | 3.694 | 2.362 | 2.543 | 4.942 | 5.382 | 2.28 |
| 63 | 0.46 | 0.920 | 1.400 | stopped | 0.928 | 1.389 | 2.120 | |
| 63 | 0.50 | 1.300 | 1.689 | 0.872 | 1.128 | 1.953 | 2.544 | 2.92 |
| 63 | 0.52 | 1.492 | 1.834 | 1.006 | 1.229 | 2.236 | 2.757 | 2.74 |
| 63 | 0.54 | 1.686 | 1.978 | 1.141 | 1.330 | 2.520 | 2.968 | 2.60 |
| 63 | 0.58 | 2.072 | 2.264 | 1.412 | 1.530 | 3.085 | 3.387 | 2.40 |

The sweep ran from 0.46 to 0.58 V in 20 mV steps, and the rows at 0.48 and 0.56 V are left out here. At a fixed V_feed and band, f spreads by a factor of 1.8 to 3.2 between conditions, and it rises by about 21% from -40 to 125 C at each process (band 32, 0.52 V). The bands must absorb this spread. At 0.515 V, 4 GHz falls at band 5.0 at ss -40 C and at band 36.1 at ff 125 C (1/f fitted against the band code through bands 0, 32 and 63). Over a temperature ramp, the 4 GHz point moves by 3.9 bands (ss), 6.3 (tt) and 10.3 (ff).

Band 0 reaches 4.5 GHz at every condition from 0.488 V up (ss -40 C sets the limit). Band 63 stays at or below 3.0 GHz at every condition up to 0.543 V (ff 125 C sets the limit). So a fixed V_feed from 0.488 to 0.543 V lets the 64 bands cover 3.0 to 4.5 GHz at all six conditions. At 0.515 V one band is 5.2% of f at 4 GHz at ss -40 C, 4.3% at ss 125 C and 1.8% at ff 125 C. A fine span whose bands overlap by 30% of the span then needs about 15 mV (ss 125 C), which leaves roughly 40 mV of the window for the tolerance of V_feed itself.

## At 4 GHz (R_s 45 Ohm)
A second run per condition stepped V_feed from 0.495 to 0.535 V in 10 mV steps, in the band that holds 4 GHz at 0.515 V. The slope and the rail figures are read at the V_feed that gives 4.000 GHz (a quadratic in ln f through the five points). The headroom is 0.665 V, the lowest supply, less the higher rail.

| condition | band | V_feed (V) | dln(f)/dV (%/mV) | rail1 (V) | rail2 (V) | rail1 current (mA) | rail2 current (mA) | total (mA) | headroom at 0.665 V (mV) | swing (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 13 | 0.515 | 0.623 | 0.490 | 0.485 | 0.557 | 0.667 | 1.224 | 175 | 0.306 |
| tt 125 C | 19 | 0.513 | 0.394 | 0.482 | 0.476 | 0.682 | 0.834 | 1.516 | 183 | 0.234 |
| ss -40 C | 5 | 0.515 | 0.637 | 0.494 | 0.490 | 0.451 | 0.544 | 0.995 | 171 | 0.315 |
| ss 125 C | 9 | 0.515 | 0.403 | 0.491 | 0.485 | 0.553 | 0.681 | 1.234 | 174 | 0.243 |
| ff -40 C | 26 | 0.515 | 0.621 | 0.485 | 0.479 | 0.671 | 0.798 | 1.468 | 180 | 0.296 |
| ff 125 C | 36 | 0.515 | 0.386 | 0.477 | 0.469 | 0.839 | 1.016 | 1.855 | 188 | 0.225 |

The slope at 4 GHz falls by 36.7% (tt), 36.8% (ss) and 37.7% (ff) from -40 to 125 C. At a fixed V_feed it moves by about 10% between bands 0 and 63 and by about 5% between processes. At 0.52 V it is 0.58 to 0.67% per mV at -40 C and 0.35 to 0.41% per mV at 125 C.

## What it means for a voltage-tuned feed
- A stiff rail clears the early side. With R_s up to 45 Ohm the early peak at ss is 71 to 87 degrees and curve_every_pulse_pct is 1.10 to 1.19%, against 45.7 degrees and 0.705% on the resistor feed. At the window's operating point the regulator's output resistance and wiring must stay below about 45 Ohm a rail, and 30 Ohm leaves some margin (74 degrees).
- A fine DAC in voltage fails the fine span over temperature. With a fixed voltage step, its span as a share of f narrows by about 37% of itself from -40 to 125 C, against 3.5% (row fine_span_temperature, open). The resistor feed narrows it by about 20%, and the servo feed by 13.5 to 14%. The ratio of the slopes is the same within 2% at all three processes (0.623 to 0.633), so a step that grows with temperature could cancel it at the two ends. A step that is about 80 to 85% proportional to absolute temperature would match the two ends. It was not built, and 25 C was not run, so the curvature between the ends is unknown.
- The band plan must absorb a spread of f of about 2.6 at a fixed V_feed (31 bands at 4 GHz), and a temperature ramp moves the 4 GHz point by 4 to 10 bands, each of which is a re-band for the tracker.
- A current source that defined the rail current instead would have to deliver 1.0 to 1.9 mA at 4 GHz, with 171 to 188 mV between the lowest supply and the rail (rails at 0.47 to 0.49 V). Rail2 carries 55% of it.

## What was run and what was not
- `benches/injection.py --curve-only` at ss 125 C on the study cells: the seven study rows above. The resistor-feed row is `signoff sim signoff/dorilo.toml injection --corner ss` on commit 6535249, stopped after the curve. The curve runs took 225 to 423 CPU seconds each.
- The free-running sweeps at tt, ss and ff, -40 and 125 C: bands 0, 32 and 63 at 0.46 to 0.58 V, and the 4 GHz runs (31 to 151 CPU seconds each).
- Not run: locked runs and lock range on the voltage-held feed, the gated pattern, tt and ff curves, 25 C, supply pushing with an ideal V_feed (the PMOS bulks stay on vdd), mismatch, and any real regulator or current source. R_s 30 and 60 Ohm were not swept against V_feed. A fine DAC stepped by V_feed was used only to let the bench pick a code, and its linearity and settling were not studied.
