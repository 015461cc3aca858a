# Oscillator: servo rail feed built, not taken in

## Seen
The rails of the gyrator are fed from vdd through resistors, so the frequency follows vdd by 0.23% per mV (supply bench at tt, ss and ff), against 0.02% per mV that a 0.7 V +-5% supply allows. No constant-gm bias is in the core, and the fine span narrows by about 20% of itself from -40 to 125 C.

## Built
A rail feed that holds the rail current was designed and measured in quick decks with the tuning bench's loads (schematic, pre-layout, commits 7a78b37 and d74eba5, recorded in this repository's history):
- bias_cgm holds a Vgs/R reference with its start-up, whose current flows from vdd through a resistor and gives a reference level about 0.11 V below vdd, and a constant-gm core (a beta multiplier in weak inversion, stacked, with its own start-up) that biases the servo's amplifier, so the amplifier's gm holds within 1.2% from -40 to 125 C at each corner.
- fine_dac holds the drop across a sense network (105 Ohm and the 10-bit switched-resistor DAC from vdd) at that level with a two-stage amplifier and a 3200-fin PMOS pass device.
- The rail current is not a constant-gm current, because the gyrator's frequency follows its current as about I^0.76 and already rises 3 to 5% from -40 to 125 C at a fixed current, so a current proportional to absolute temperature would move both ends of the band plan about 20% towards their targets.

Measured: pushing 0.0067, 0.0062, 0.0083 and 0.0073% per mV at tt 25 C, ss 125 C, ss -40 C and ff -40 C; the bias within 5% of its final current 0.64 to 0.86 us into a 1 us supply ramp at tt, ss and ff, -40 and 125 C; the fine span 15.5 to 15.8% of f at -40 C and 13.3 to 13.7% at 125 C (still 13.5 to 14% of itself, against 3.5%); an LSB of 0.0136 to 0.0158% of f; every one of 10 mismatch seeds oscillating and reaching 4.5 and 3.0 GHz at the plan's ends, with the rail current spread -11% to +23% by the amplifier's offset against its 0.11 V drop.

## Why it is not taken in
Merged with the stronger neg_res and wider pulses of the early-side work ("Injection: the early side of the correction curve and the rail"), the testbenches did not yet pass (commits 082cd2f and 647f862):
- The rails settle after osc_en in 1.4 to 3.7 ns and after a full-scale fine step in up to 1.2 ns, against 0.2 ns with the resistor feed, so the tuning, buffer, injection, loop and model benches were re-timed, and the tuning bench was moved to runs from a DC operating point with osc_en high. That operating point did not converge at ff -40 C ("source stepping failed" at band 27), and the tuning bench then cost about 3,000 CPU s over its 12 conditions against 918.
- The stronger neg_res lowers the band plan, and with the amplifier's offset the buffer bench's seeds at ss 125 C could not all reach 4.5 GHz (2 of 30), while 8 more failed on the re-timed duty run's settling.
- The loop at ss decided wrongly (see the early-side note), and the frequency-against-swing shift doubled with a current-fed rail (+40% at 30% of the swing at ss 125 C), which works against the early side of the correction curve: the early peak at ss fell from 67.8 to 54.8 degrees on the merged cells (injection bench at ss on commit ab93d88), and the injection bench at ss then passed its 30-minute limit.

## Next
Re-centre the band plan with the sense network's fixed share for the stronger neg_res and the offset spread, seed the tuning bench's operating points from the band before, and measure the early side on the servo feed; a feed that is also stiff in voltage within a period would serve the early side (ideal rails reach +98 degrees).
