# Oscillator: rail feed from the regulated supply

## Design
The gyrator rails (rail1 for gm1, rail2 for gm2 and neg_res) are fed from vreg, the output of the regulator that osc_en enables, instead of from vdd through a supply switch. fine_dac now has the ports fine0 to fine9, vreg, rail1, rail2, vdd and vss. The supply switch is gone because the regulator's pass device is the enable, and so is the 200 fF feed capacitor, whose reason was the switch's gate line. Decoupling of vreg belongs to the regulator's output.

Each rail has a fixed share and an equal 10-bit binary share of the DAC. A fixed share is a PMOS that is always on (gate at vss, source at vreg) in series with a resistor, about half of its resistance each. A DAC bit is one PMOS switch from vreg with one resistor to each rail. The code inverters stay on vdd, so an open switch sees its gate 65 to 135 mV above its source and is fully off, and a closed switch has the whole of vreg as gate drive.

| device | value | note |
|---|---|---|
| R1, N1 (rail1) | 104 Ohm, 82 fins | about 210 Ohm together at tt 25 C |
| R2, N2 (rail2) | 83 Ohm, 102 fins | 20% below rail1, since rail2 also feeds neg_res |
| DAC full scale per rail | 428 Ohm | LSB resistor 437.84 kOhm (1023 times), bit k is 437.84 kOhm / 2^k |
| switches, bits 0 to 9 | 1, 2, 3, 6, 12, 25, 49, 99, 198, 395 fins | 5% of the bit's resistance at tt 25 C from bit 2 up (3.9% for bits 0 and 1) |
| code inverters, bits 0 to 9 | 1, 1, 1, 1, 1, 1, 2, 4, 9, 17 fins | each switch gate settles within 47 ps at ss 125 C |

The feed drops only about 0.1 V from vreg to the rails, against about 0.2 V from vdd before, so every conductance is about twice what it was. With resistors alone the fine span still narrows by about 18% of itself from -40 to 125 C (table below). The always-on PMOS fixes that. Its resistance rises about 35% from -40 to 125 C while the resistors' does not, so at 125 C the DAC carries a larger share of the rail conductance. With about half of each fixed share in the PMOS, the span at 4 GHz moves by +0.6%, +2.1% and -1.3% of itself at tt, ss and ff. An always-on PMOS in the fixed share was tried once on the servo feed and withdrawn because its resistance followed vdd (commits c960c92 and 0de8ad4). Here its gate drive is vreg, so it follows only the regulated supply. A 10 mV offset on N1 moves f by 0.26%, and on N2 by 0.19% (ss 125 C, band 6, fine 0), which the band and fine search take in.

## Study with an ideal vreg
All figures come from the schematic (pre-layout). The tuning bench (`signoff sim signoff/dorilo.toml tuning --corner X` at -40 and 125 C) and the injection bench ran in a scratch copy whose dorilo_osc fed fine_dac from an ideal source at vreg = 0.60 V, enabled by osc_en. That source is a study device and is not committed. The new cells are fine_dac of commit 3e62b3f (its netlist is unchanged since commit 32bfb2b) with the other cells of commit 6535249. The vdd feed of commit 6535249 was run on the same benches for comparison. The LSB is the step from fine 1 to fine 2 in the band that starts nearest 4 GHz, from a copy of the tuning bench with the fine code stepped from 0 to 1, 2 or 17, comparing the windows after the step. The window before the step is not used, because at 125 C it still carries up to 0.02% of start-up tail, about one LSB. The span is that of the band whose middle is nearest 4 GHz.

| condition | feed | rails (V) | band_low (GHz) | band_high (GHz) | overlap (%) | span at 4 GHz (%) | LSB (% of f) |
|---|---|---|---|---|---|---|---|
| tt -40 C | vdd, 6535249 | 0.479 to 0.504 | 1.412 | 7.962 | 76.95 | 15.78 | 0.0193 |
| tt 125 C | vdd, 6535249 | 0.453 to 0.483 | 1.567 | 8.553 | 72.04 | 12.94 | 0.0158 |
| ss -40 C | vdd, 6535249 | 0.472 to 0.496 | 0.863 | 5.425 | 59.43 | 15.34 | 0.0188 |
| ss 125 C | vdd, 6535249 | 0.447 to 0.475 | 0.978 | 5.958 | 53.97 | 12.41 | 0.0152 |
| ff -40 C | vdd, 6535249 | 0.489 to 0.515 | 2.386 | 11.675 | 86.56 | 15.97 | 0.0194 |
| ff 125 C | vdd, 6535249 | 0.463 to 0.495 | 2.584 | 12.189 | 83.41 | 13.22 | 0.0161 |
| tt -40 C | vreg 0.60 V, 3e62b3f | 0.488 to 0.509 | 1.499 | 8.267 | 72.37 | 12.94 | 0.0165 |
| tt 125 C | vreg 0.60 V, 3e62b3f | 0.460 to 0.490 | 1.620 | 8.836 | 73.87 | 13.02 | 0.0171 |
| ss -40 C | vreg 0.60 V, 3e62b3f | 0.491 to 0.512 | 0.994 | 6.122 | 56.12 | 12.92 | 0.0165 |
| ss 125 C | vreg 0.60 V, 3e62b3f | 0.463 to 0.493 | 1.067 | 6.527 | 62.91 | 13.18 | 0.0179 |
| ff -40 C | vreg 0.60 V, 3e62b3f | 0.487 to 0.508 | 2.328 | 11.182 | 81.59 | 13.12 | 0.0166 |
| ff 125 C | vreg 0.60 V, 3e62b3f | 0.459 to 0.488 | 2.521 | 11.888 | 83.04 | 12.95 | 0.0169 |

- The limiting ends are the top of band 0 at ss -40 C (6.122 GHz, was 5.425) and the bottom of band 63 at ff 125 C (2.521 GHz, was 2.584). The least overlap is 56.12% (was 53.97%). With the wire load doubled the figures are 5.981 GHz, 2.519 GHz and 55.20%.
- The least fine span over the bands that reach into 3.0 to 4.5 GHz is 2.19 band steps (ss -40 C, band 3, a step of 5.87%), against 2.09 before.
- In the bands that start near 3.0 GHz at 125 C the first step is 0.0181% at ss (band 13), 0.0175% at tt and 0.0174% at ff. The mean step from fine 1 to fine 17 is within 0.0006% of the first step everywhere.
- The feed keeps at least 88 mV from vreg to the highest rail (ss -40 C).
- The tank's frequency against swing at 30% of the swing falls from +34.6% to +5.0% at tt -40 C and from +18.1% to +14.0% at ss 125 C.

### Span over temperature
| corner | vdd feed, -40 / 125 C | vreg, resistors only, -40 / 125 C | vreg, committed cells, -40 / 125 C |
|---|---|---|---|
| tt | 15.78 / 12.94% (-18.0%) | 13.00 / 10.65% (-18.1%) | 12.94 / 13.02% (+0.6%) |
| ss | 15.34 / 12.41% (-19.1%) | 12.72 / 10.34% (-18.7%) | 12.92 / 13.18% (+2.1%) |
| ff | 15.97 / 13.22% (-17.2%) | 13.12 / 10.78% (-17.9%) | 13.12 / 12.95% (-1.3%) |

The resistors-only row is the vdd feed's shares and DAC scaled by 1/1.75 for vreg 0.60 V (229 and 183 Ohm, 520 Ohm full scale), on the same benches. The specification wants the span within 3.5% of itself, and the committed cells hold it within 2.1% at the 4 GHz band.

### Sensitivity to vreg
From runs at vreg 0.59, 0.60 and 0.61 V in the band that holds 4 GHz: 0.358% of f per mV at tt 25 C (bands 14 and 15), 0.298% at ss 125 C (bands 6 and 7) and 0.403% at ff -40 C (band 29), within 0.01% per mV from fine 0 to fine 1023. The vdd feed moved f by 0.232, 0.213 and 0.230% per mV of vdd. With vreg held, the supply bench (`signoff sim signoff/dorilo.toml supply`, fine 512 near 4 GHz) gives -0.0002, -0.0003 and -0.0002% per mV of vdd at tt, ss and ff, from the loads and bodies on vdd. The regulator's line regulation therefore sets the supply pushing: 0.02% per mV of vdd needs vreg to follow vdd by at most about 0.05 mV per mV at ff -40 C.

| vreg (V) | 0.58 | 0.59 | 0.60 | 0.61 | 0.62 | 0.63 |
|---|---|---|---|---|---|---|
| top of band 0, ss -40 C (GHz) | 5.632 | 5.879 | 6.126 | 6.372 | 6.618 | 6.862 |
| bottom of band 63, ff 125 C (GHz) | 2.372 | 2.447 | 2.521 | 2.595 | 2.669 | 2.743 |

Within +-10 mV the two ends move by -4.0/+4.0% and -2.9/+2.9%, and within +-20 mV by -8.1/+8.0% and -5.9/+5.9%. The band plan holds over the whole window of 0.58 to 0.63 V, and by a fit to these points up to about 0.535 V at the top and 0.665 V at the bottom. At ss the least overlap is 52.53% at 0.58 V and 62.11% at 0.63 V (both at -40 C), with 2.03 and 2.53 band steps of span, and the LSB at ss 125 C (band 6) is 0.0180% and 0.0176%. The feed keeps 80 mV from vreg to the highest rail at 0.58 V. We chose vreg = 0.60 V, which leaves both ends a similar margin against a +-20 mV error.

## Early side of the lock range
Single-pulse correction curves from `benches/injection.py --curve-only` at ss (125 C, 4.5 GHz, N = 18, width code 10), on the schematic. The rows of commits 6535249 and 3e62b3f ran through `signoff sim` with the option added to the scratch copy's configuration. The other rows ran with the same header and netlists outside signoff, which gave the same curve for commit 6535249, on generated fine_dac netlists of the same topology.

| feed | early peak (deg) | late peak (deg) | no-work (deg) | collapse (%) | every pulse (%) |
|---|---|---|---|---|---|
| vdd, commit 6535249 | +45.7 | -109.5 | 6.4 | 3.16 | 0.705 |
| vreg 0.60 V, resistors only | +51.4 | -106.5 | 7.9 | 3.55 | 0.793 |
| vreg 0.60 V, commit 3e62b3f | +52.2 | -152.7 | 7.6 | 3.50 | 0.806 |
| as above, fixed shares 11% higher in resistance, DAC 11% higher | +51.7 | -137.2 | 7.1 | 3.15 | 0.797 |
| as above, fixed shares and DAC 11% lower | +52.5 | -152.5 | 7.4 | 3.75 | 0.810 |
| as above, fixed shares and DAC 28% lower | +52.5 | -147.6 | 6.9 | 4.13 | 0.810 |

The +45.0 and -103.7 degrees in "Injection", section "Correction curve", are sampled points of an earlier run. The bench's peaks on commit 6535249 are +45.7 and -109.5. The regulated feed adds about 6.5 degrees on the early side and stays far short of the 71 degrees that 1.09% needs. Lower fixed shares do not add more: with the shares and the DAC 28% below the committed values the early peak is 52.5 degrees, while the bottom of band 63 at ff 125 C rises to 2.79 GHz at vreg 0.60 V and 2.99 GHz at 0.62 V. By estimate each rail still sees about 160 to 230 Ohm at ss 125 C, because the PMOS is weakest there, and the frequency against swing at ss 125 C is still +14%.

## Not run, and open points
- The loop, buffer, model and re-band benches were not run on the new cells, and no run used the regulator.
- The committed dorilo_osc still connects the DAC's former ibias port, now vreg, to the supply switch's gate line. The oscillator does not run with the new fine_dac until dorilo_osc feeds it from the regulator.
- The fault bank_msb_copied still fails band_low: with it the bottom of band 63 at ff 125 C is 3.159 GHz at vreg 0.60 V (tuning bench, band 63 alone, fine_dac of commit 3e62b3f). It falls by about 0.09 GHz for each 10 mV that vreg is low, so the fault is caught only while vreg stays above about 0.583 V.
- The LSB was measured near fine 0 only, where the conductance steps are the largest share of the rail current, and not at the major carries.
