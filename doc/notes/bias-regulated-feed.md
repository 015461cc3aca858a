# Bias: regulated feed supply

The gyrator's rails are fed through fine_dac's fixed resistors and switched-resistor DAC as before, but from vreg instead of vdd. rail_reg holds vreg against vdd with an error amplifier and a PMOS pass device, and bias_cgm makes its reference vref and the constant-gm bias of the amplifier. The rails therefore see the feed resistors behind a source of a few Ohm, and vdd no longer moves the rail current: the frequency follows vdd by 0.004 to 0.008% per mV instead of 0.23% per mV.

Every figure here is from the schematic (pre-layout), with a scratch copy of fine_dac (its supply switch's source on vreg and held closed, every resistor times 0.7); the fine_dac with the new port list is not built yet.

## Cells

| cell | devices | ports |
|---|---|---|
| bias_cgm | 54 transistors, 6 resistors | en vref ibias_n vdd vss |
| rail_reg | 18 transistors, 3 resistors, 3 capacitors (200 pF on vreg) | en vref ibias_n vreg vdd vss |
| fine_dac | as before, fed from vreg; its supply switch goes | fine0..fine9 vreg rail1 rail2 vdd vss |

| net | carries |
|---|---|
| en | osc_en; low turns both cells off, the pass device's gate at vdd |
| vref | 0.33 to 0.35 V referred to vss, loaded only by rail_reg's input filter |
| ibias_n | gate line of an NMOS diode carrying a copy of the core current, for the amplifier's tail |
| vreg | 0.57 to 0.61 V, the feed of fine_dac |

## bias_cgm

A beta multiplier sets the current. Its diode is a stack of four 16-fin NMOS and its wide side a stack of eight 1024-fin NMOS over R6 (2.7 kOhm), 32 times the diode in W/L, so R6 carries nVt ln(32): 97 mV at -40 C and 166 mV at 125 C. The PMOS mirror is two stacks of eight 256-fin devices over 3 kOhm, so the mirror ratio moves by about 0.1 of itself per volt of vdd, and since the core's drop enters as the logarithm of that ratio, its own sensitivity to vdd is small.

vref is V(R6) plus the Vsg of a pair of 256-fin PMOS diodes, fed by a stack of four copies with about three times the current of a core branch; the pair's current also flows in R6, which the core's loop holds at nVt ln(32). The pair runs at about 0.13 uA a fin, where its Vsg falls with temperature a little faster than V(R6) rises, so vref falls by 22 mV from -40 to 125 C. Both parts enter vref only as logarithms of current ratios, so vref moves with vdd by about 0.008 of it at DC. The process corners move vref by at most 3.1 mV, since the ss corner's slower devices come with its higher resistors.

A third copy (a stack of four 256-fin PMOS over 3 kOhm) feeds the 4-fin NMOS line diode on ibias_n, at about 4 uA a fin. The start-up compares a copy of the diode stack against 67.5 kOhm from en, so it releases at about a third of the final current; two inverters sharpen the release, and a stack of two 1-fin NMOS pulls the PMOS line while st is high. With en low the PMOS line is held at vdd and the diode stack and the NMOS line at vss, so a disabled cell draws only leakage.

## rail_reg

| stage | devices | role |
|---|---|---|
| reference filter | Rf 20 kOhm, Cf 40 fF | keeps the first stage's kick off vref and adds phase margin (see "Bias: the regulator's input pair kicks the reference and takes the phase margin") |
| first stage | inputs: stacks of two 128-fin NMOS; loads: stacks of three 16-fin PMOS; tail: 3 fins on ibias_n, 0.75 of the line | fb on the diode side, vref on the output side |
| second stage | 8-fin PMOS into an 8-fin NMOS diode, mirrored 16 times | turns the first stage's output into the pull-down current of the pass gate |
| pass | 128-fin PMOS diode, 2048-fin pass device | a 16-to-1 mirror: the diode holds the pass gate at a low impedance, so its pole stays above the loop's unity gain |
| output | Cout 200 pF, Rtop 4 kOhm, Rbot 5.45 kOhm, Cz 150 fF | dominant pole; fb = 0.577 vreg; a zero near 250 MHz |

The first stage's output and the pass gate both follow vdd through their PMOS loads, and the second stage passes a current between them, so vdd reaches the loop mainly through the pass device's drain conductance. The loop is compensated at its output: Cout sets the dominant pole, the unity gain sits at 90 to 440 MHz, and the output impedance falls from the closed loop's 0.6 to 6 Ohm at DC to Cout's above the unity gain. At ss -40 C and 0.660 V the pass device keeps 47 mV with the largest load and 48 mV with the heavy one (its gate at 0.35 V, vreg 0.9 mV lower), and the loop still has a gain of 91 and 65. With en low, the pass gate and the first stage's output are held at vdd.

The divider makes vreg vref/0.577: 0.61 V at -40 C and 0.575 V at 125 C. The slope keeps 86 mV across the pass device at ss 125 C and 0.665 V, which the supply rejection needs (see "Bias: at 0.60 V and ss 125 C the pass device leaves too little drop for the supply rejection"), and it follows the gm cells' rails, which also fall with temperature.

## Results

### vref and vreg

From the regulator bench (commit f1172c1 at tt, ss and ff): vref and vreg at the operating point with the tank at rest and the least load, and vreg with the tank oscillating at the end of the settling run.

| condition | vref (V) | vreg at rest (V) | vreg oscillating (V) |
|---|---|---|---|
| tt -40 C | 0.3505 | 0.6088 | 0.6082 |
| tt 25 C | 0.3426 | 0.5957 | 0.5952 |
| tt 125 C | 0.3284 | 0.5739 | 0.5731 |
| ss -40 C | 0.3529 | 0.6127 | 0.6121 |
| ss 125 C | 0.3315 | 0.5786 | 0.5778 |
| ff -40 C | 0.3515 | 0.6107 | 0.6101 |
| ff 125 C | 0.3310 | 0.5788 | 0.5780 |

The largest load moves vreg by less than 1 mV. vreg spans 0.573 to 0.612 V, 5 mV between corners at one temperature and 35 mV from -40 to 125 C.

### Supply pushing

Supply bench (`signoff sim signoff/dorilo.toml supply`, commit f1172c1), band near 4 GHz, fine 512, vdd moved by 5 mV either side. The bench reads f from 24 ns after osc_en.

| corner | band | f (GHz) | pushing (% of f per mV) |
|---|---|---|---|
| tt 25 C | 11 | 3.975 | 0.0044 |
| ss 125 C | 4 | 4.028 | 0.0076 |
| ff -40 C | 25 | 3.969 | 0.0038 |

The resistor feed gave 0.23% per mV. With dvreg/dvdd from the regulator bench, the oscillator moves by about 0.35% of f per mV of vreg at tt and 0.28% at ss.

### Loop, output impedance and supply rejection

Regulator bench (`make regulator`, commit f1172c1; the heavy case at ss -40 C and 0.660 V from commit f2dde11, which added it): AC runs at the operating point, the loop broken at fb by 1 kH and driven through 1 F; output impedance from a current into vreg up to 5 GHz; dvreg/dvdd at 10 kHz. The least load is band 63, fine 0, the largest band 0, fine 1023, and the heavy case adds 750 Ohm on vreg for the current the tank draws when it oscillates (at rest the oscillator draws 0.80 to 0.86 mA at tt 25 C; oscillating, 1.23 to 1.41 mA).

| condition | load | unity gain (MHz) | phase margin (deg) | DC loop gain | Zout peak (Ohm at MHz) | Zout at DC (Ohm) | dvreg/dvdd |
|---|---|---|---|---|---|---|---|
| tt -40 C | least | 191 | 50.5 | 161 | 5.12 at 166 | 1.34 | 0.0106 |
| tt -40 C | largest | 199 | 51.3 | 142 | 4.87 at 166 | 1.27 | 0.0106 |
| tt -40 C | heavy | 361 | 53.5 | 172 | 2.58 at 234 | 0.66 | 0.0118 |
| tt 25 C | least | 180 | 52.3 | 120 | 5.19 at 148 | 1.68 | 0.0127 |
| tt 25 C | largest | 190 | 53.2 | 109 | 4.89 at 166 | 1.56 | 0.0128 |
| tt 25 C | heavy | 307 | 56.5 | 123 | 2.96 at 209 | 0.89 | 0.0143 |
| tt 125 C | least | 122 | 69.1 | 37 | 5.89 at 104 | 4.89 | 0.0198 |
| tt 125 C | largest | 135 | 67.8 | 37 | 5.43 at 117 | 4.17 | 0.0193 |
| tt 125 C | heavy | 223 | 64.1 | 56 | 3.61 at 166 | 1.87 | 0.0185 |
| ss -40 C | least | 146 | 54.6 | 114 | 5.21 at 117 | 1.63 | 0.0128 |
| ss -40 C | largest | 151 | 55.2 | 103 | 5.00 at 117 | 1.56 | 0.0129 |
| ss -40 C | heavy | 276 | 57.2 | 79 | 2.67 at 166 | 0.83 | 0.0183 |
| ss -40 C, 0.660 V | largest | 148 | 55.5 | 91 | 5.06 at 117 | 1.60 | 0.0141 |
| ss -40 C, 0.660 V | heavy | 263 | 58.7 | 65 | 2.76 at 166 | 0.87 | 0.0210 |
| ss 125 C | least | 91 | 72.8 | 30 | 6.33 at 74 | 5.54 | 0.0271 |
| ss 125 C | largest | 100 | 71.7 | 30 | 5.85 at 83 | 4.83 | 0.0266 |
| ss 125 C | heavy | 174 | 68.1 | 38 | 3.70 at 117 | 2.10 | 0.0282 |
| ff -40 C | least | 256 | 45.6 | 161 | 5.18 at 234 | 1.10 | 0.0106 |
| ff -40 C | largest | 268 | 46.6 | 142 | 4.88 at 234 | 1.03 | 0.0106 |
| ff -40 C | heavy | 434 | 51.5 | 185 | 2.81 at 331 | 0.59 | 0.0112 |
| ff 125 C | least | 174 | 63.7 | 39 | 5.46 at 166 | 3.99 | 0.0190 |
| ff 125 C | largest | 192 | 62.2 | 39 | 5.06 at 166 | 3.36 | 0.0184 |
| ff 125 C | heavy | 286 | 59.1 | 59 | 3.70 at 234 | 1.68 | 0.0170 |

The least margin is 45.6 degrees (ff -40 C, least load), and the output impedance stays below 6.4 Ohm up to 5 GHz. bias_cgm alone moves vref by about 0.008 of a vdd step at DC (study decks on the text netlists, not committed), 0.014 at vreg; the pass device's drain conductance over the loop gain adds to it with either sign, and its share grows at 125 C, where the loop gain falls.

### Constant gm

gm of the amplifier's input (the short-circuit current of the first stage over the fb drive, the other input held), regulator bench, largest load:

| corner | -40 C (mS) | 25 C (mS) | 125 C (mS) |
|---|---|---|---|
| tt | 0.201 | 0.202 | 0.200 |
| ss | 0.168 | not run | 0.166 |
| ff | 0.255 | not run | 0.253 |

The input's gm holds within 1.5% from -40 to 125 C at each corner and follows 1/res_scale between corners, since the tail is a copy of the constant-gm current and the inputs run in weak inversion like the core's diode.

### Headroom

Voltage across each current-defining element or stack at the operating point, largest load (regulator bench). The stacks include their degeneration resistor where they have one.

| element | tt -40 / 25 / 125 C (mV) | ss -40 / 125 C (mV) | ff -40 / 125 C (mV) |
|---|---|---|---|
| core mirror output (Npb stack, R7) | 384 / 387 / 394 | 340 / 348 | 424 / 432 |
| core wide side (Nna stack) | 309 / 307 / 306 | 272 / 268 | 343 / 338 |
| reference copy (Npc stack, R9) | 350 / 357 / 372 | 312 / 334 | 384 / 404 |
| line copy (Npl stack, R10) | 374 / 372 / 371 | 330 / 325 | 414 / 409 |
| amplifier tail (Ntl) | 135 / 157 / 191 | 129 / 184 | 142 / 198 |
| input stack on fb (Nia) | 269 / 268 / 267 | 238 / 236 | 297 / 294 |
| input stack on vref (Nib) | 310 / 323 / 347 | 275 / 309 | 341 / 378 |
| first-stage load on the output (Npb of rail_reg) | 255 / 220 / 162 | 261 / 172 | 252 / 158 |
| pass device (not current-defining) | 91 / 104 / 126 | 52 / 87 | 124 / 157 |

R6 carries the core's defining drop, 97 to 166 mV; it is a resistor, not a device out of headroom. At ss -40 C and 0.660 V the least entries are the tail at 129 mV and the pass device at 47 mV. Every current-defining transistor is degenerated (the core's mirror and copies by their resistors, the wide side by R6) or runs out of weak inversion (the line diode and the amplifier tail, about 4 uA a fin, gm/I of 12 to 16 per volt). The core's diode stack, the input stacks and the PMOS reference pair run in weak inversion by design: their currents are set by the resistors, and their offsets move vref or vreg directly.

### Start-up

Start-up bench (`signoff sim signoff/dorilo.toml startup`, commit f1172c1), bias_cgm's supply current with rail_reg as its load: from the start of a 1 us ramp, and from osc_en rising 0.2 us after the ramp.

| corner | from the ramp at -40 / 25 / 125 C (ns) | from osc_en at -40 / 25 / 125 C (ns) | bias current at -40 / 25 / 125 C (uA) |
|---|---|---|---|
| tt | 601.6 / 624.5 / 660.7 | 10.3 / 8.9 / 6.6 | 58.8 / 74.8 / 99.5 |
| ss | 638.9 / not run / 706.7 | 12.3 / not run / 8.1 | 49.4 / not run / 83.2 |
| ff | 574.2 / not run / 630.4 | 8.6 / not run / 5.6 | 74.0 / not run / 125.7 |

The project rows bias_start (at most 1000 ns) and bias_enable (at most 1024 ns) are met at every corner, and so is supply_pushing (at most 0.02% per mV).

### Settling after osc_en

vreg within 0.5 mV of its final value, averaged over 0.5 ns, from osc_en rising at 50 ps (regulator bench, real next stages on the tank):

| corner | -40 C least / largest (ns) | corner's own temperature (ns) | 125 C least / largest (ns) |
|---|---|---|---|
| tt | 15.6 / 15.2 | 25 C: 12.6 / 12.4 | 10.8 / 10.6 |
| ss | 15.2 / 15.2 | (125 C) | 16.0 / 15.7 |
| ff | 12.3 / 11.8 | (-40 C) | 8.7 / 8.5 |

The 3 ns aimed at is not met; the feed needs 16 ns at the worst corner (see "Bias: vreg settles 11 to 16 ns after osc_en, not 3 ns"), so every bench must read f at least 20 ns after osc_en. Only the supply bench was re-timed (24 ns).

### Power

bias_cgm draws 49 to 126 uA (start-up bench); rail_reg adds its divider (63 uA), the pass device's mirror diode (a sixteenth of the rail current) and the amplifier (about 15 uA). The whole oscillator draws 1.23 to 1.41 mA at tt 25 C from the least to the largest load (0.86 to 0.99 mW), 1.02 to 1.19 mA at ss -40 C and 1.56 to 1.84 mA at ff 125 C.

## What was run

- Supply, start-up and regulator benches at tt, ss and ff, all on commit f1172c1 (the regulator bench by `make regulator` outside CI).
- Not run on the new cells: the tuning, injection, buffer, loop and model benches, which read f within 4 ns of osc_en and were not re-timed; mismatch (the amplifier's input-referred offset, divided by 0.577, moves vreg, and none was simulated); the crossings of passives against transistors (passives at 0.8 on ss and 1.2 on ff).
- The study decks that chose the sizes (text netlists with resistive loads) are not committed.

## Open items

- The settling after osc_en (8.5 to 16 ns) misses about 3 ns.
- The final vreg (0.60 V at tt 25 C, 0.573 to 0.612 V over the corners and -40 to 125 C) needs the window that fine_dac's resistors are sized for.
- The least phase margin is 45.6 degrees (ff -40 C); the AC runs rest the tank, and the heavy case stands in for the oscillating load.
- The amplifier's offset under mismatch is not known.
