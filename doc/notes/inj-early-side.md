# Injection: the early side of the correction curve and the rail

## Seen
On the core of commit 2da63f2 the single-pulse curve at ss (4.5 GHz, N = 18, width code 10) peaks at +45.7 degrees for an early tank and -109.5 for a late one. The early side needs at least 71 degrees for 1% with a pulse every period.

The tuning testbench now measures frequency against swing. The tank is held by the inj_switch while the rails settle, then kicked, and the half cycles of its growth give f against the swing. At ss 125 C, band 4, fine 676 (4.516 GHz, 118 mV single-ended) the tank runs 18.1% fast at 30% of its swing and 13.6% fast at 60%. At tt 25 C (band 15) the figures are +28.6% and +20.9%, and at ff -40 C (band 34) +34.2% and +22.5%.

## Cause
The frequency shift comes from the rails. The inverters of gm_cell and neg_res run near weak inversion, so their mean current grows steeply with the swing. When the swing falls, the rail current falls and the rails rise, and the gm of every inverter rises with them. A start-up with both rails held by ideal sources at 0.447 V runs 5.0% slow at 30% of the swing and 3.2% slow at 60% (ss 125 C, band 4, fine 0), so without the rail the tank even runs slow while its swing recovers.

With ideal rails at 0.458 V the curve turns the other way: +98.3 degrees early and -53.4 late (run d1_fixedrail_ss). The rail's response to the collapse thus costs the early side about 53 degrees and gives the late side about 56.

A larger rail capacitor does not help. The phase gained is the time integral of the rail's excursion, which is the charge the load does not draw after a pulse divided by the rail's DC conductance. The capacitor only spreads it out. With 2 pF on each gm_cell rail the early peak rose by 3 degrees (run a1_rail2p_ss), and the tank settled too slowly for the testbench's free-running window, so that run used a copy of the testbench with a 6 ns start and a 2 ns settling window.

## Attempts
Single-pulse curves from `benches/injection.py --curve-only` at ss, 125 C, schematic, pre-layout. The run folders are under /work/runs/amp. Each change is made on the cells of commit 2da63f2. "Last early error" is the largest early error that the curve sampled, and the early peak is read there while the curve still rises. The every-pulse figure is the bench's curve_every_pulse_pct.

| change | run | early peak (deg) | last early error (deg) | late peak (deg) | no-work (deg) | collapse (%) | every pulse (%) |
|---|---|---|---|---|---|---|---|
| none | signoff sim, build/signoff/dorilo.sim.injection | 45.7 | 83.4 | 109.5 | 6.4 | 3.16 | 0.705 |
| ideal rails at 0.458 V (diagnostic) | d1_fixedrail_ss | 98.3 | 89.4 | 53.4 | 2.7 | 2.99 | |
| gm_cell rail capacitor 2 pF | a1_rail2p_ss | 48.6 | 84.1 | 137.4 | 6.0 | 3.08 | 0.751 |
| neg_res 21 fins | a_neg21_ss | 35.1 | 80.4 | 120.8 | 10.8 | 4.26 | 0.542 |
| neg_res 30 fins | a_neg30_ss | 41.8 | 64.0 | 125.9 | 8.6 | 3.67 | 0.645 |
| neg_res 56 fins | a_neg56_ss | 52.0 | 74.9 | 111.2 | 4.4 | 2.56 | 0.802 |
| width code 11 | a_w11_ss | 54.7 | 81.2 | 146.6 | 8.4 | 2.95 | 0.844 |
| pulse_gen width capacitors x2, code 10 | a_pg2x_w10_ss | 56.9 | 80.6 | 115.3 | 9.8 | 2.83 | 0.877 |
| pulse_gen width capacitors x2, code 11 | a_pg2x_w11_ss | 61.9 | 79.5 | 75.1 | 12.9 | 2.91 | 0.654 |
| pulse_gen width capacitors x3, code 10 | a_pg3x_w10_ss | 63.0 | 83.8 | 134.5 | 12.1 | 2.87 | 0.905 |
| neg_res 56, capacitors x2, code 10 | a_neg56_pg2x_w10_ss | 57.2 | 73.6 | 112.4 | 6.7 | 2.31 | 0.882 |
| neg_res 56, capacitors x2, code 11 | a_neg56_pg2x_w11_ss | 67.6 | 85.1 | 125.7 | 9.6 | 2.25 | 0.914 |
| neg_res 56, capacitors x3, code 10 (taken) | a_neg56_pg3x_w10_ss | 67.8 | 88.2 | 121.5 | 8.6 | 2.31 | 0.950 |
| neg_res 56, capacitors x4, code 10 | a_neg56_pg4x_w10_ss | 67.7 | 83.6 | 129.1 | 10.9 | 2.24 | 0.864 |
| neg_res 62, capacitors x3, code 10 | a_neg62_pg3x_w10_ss | 64.4 | 80.4 | 109.1 | 8.0 | 2.34 | 0.959 |
| taken, with inj_switch 2 x 350 fins | a_neg56_pg3x_sw350_w10_ss | 68.3 | 88.5 | 119.6 | 7.4 | 1.87 | 0.932 |

neg_res at 70 and 84 fins gave no curve (runs a_neg70_pg3x_w10_ss, a_neg84_ss). Band 4 fell from 4.14 GHz to about 3.4 GHz at fine 0, and the testbench found no band for 4.5 GHz. Less swing (fewer neg_res fins) made the early side worse, because the swing then recovers more slowly. A longer hold helps because the pulse of an early tank then starts nearer the crossing of V_A, so V_B keeps more of the swing. Beyond code 10 with three times the capacitors the late side starts to flip early (capacitors x2 at code 11, and x4).

## Fix (measured, not taken in yet)
The best cells found were neg_res at 56 fins (from 42) and the pulse_gen width capacitors three times larger (C1 6.3 fF, C2 13.2 fF), so that code 10 is 24.3 ps at tt, 38.2 ps at ss and 15.7 ps at ff (benches/pulse_gen.sp, run folder /work/runs/amp/pg/final_*). The early peak at ss is then 67.8 degrees, short of 71. The larger switch added only 0.5 degrees.

The committed cells are still those of commit 2da63f2. The change waits for the detector that reads the error in an injected cycle, because the wider pulse moves the release against the strobe of today's skipped-cycle sampler: a loop run at ss with these cells (and the servo rail feed, see "Oscillator: servo rail feed built, not taken in") failed with 5 of 12 tracker decisions of the wrong sign outside the sampler's dead band (-0.5 to +2.9 ps from the release), while the same cells locked at tt in 17 cycles with no wrong decision (loop bench at ss and tt on commit 24187bf, cells of commits e8d3b80 and 08ca7af). The sampler's residuals, the dead band and the spur must be measured again with the new widths.

The rest belongs to the rail feed. Every lever inside the cells works against the rail's DC conductance. A feed that holds the rail voltage stiffly would clear the early side (the ideal-rail run reaches +98 degrees), while a current-regulated feed removes the feed resistors' share of that conductance. With the servo feed the frequency-against-swing shift at ss 125 C doubled (+40% at 30% of the swing, against +20.7% with the resistor feed; tuning bench at ss on commit 8cf53e7), and the early side lost with it: on the merged cells the curve at ss peaked at +54.8 degrees early and -126.9 late, and the every-period runs held +0.819% and lost +0.869% on the high side before the bench stopped at its 30-minute limit with the low side not bracketed (injection bench at ss on commit ab93d88, cells of commits e8d3b80 and 08ca7af).

## Results on the changed cells
At tt 25 C (4.5 GHz, band 9) the curve peaks at +54.6 degrees early and -121.1 late (+41 and -103 before), with the no-work point at +5.3 degrees and a collapse of 1.81% (run f_final_tt). At ff -40 C (4.5 GHz, band 27) it peaks at +47.0 and -159.9 (+37 and -149 before), with +3.3 degrees and 1.66% (run f_final_ff). The whole tuning testbench gives 0.83 to 5.06 GHz with a least overlap of 60.6% at ss -40 C (run t_final_ssm40_full) and 2.36 to 10.94 GHz with 82.1% at ff 125 C (run t_final_ff125_full), against 5.43 and 2.58 GHz before. The core draws 0.98 mW at tt 25 C, band 12, fine 600 (run folder /work/runs/amp/power), and the jitter at ss is 1.32 ps (model bench at ss).

With a pulse in every period (the injection bench's earlier `--every-pulse` mode, which judged a locked run over two cycles with a 30 degree repeat, ss, run l_final_ss_every) the tank held +1.004% and slipped at +1.270% on the high side, and held -0.948% and slipped at -1.175% on the low side, so lock_range_pct was 0.948. The stricter judgement of the bench as committed (16 periods, 3 degrees, slope under 0.3 degrees a period) was not run on these cells.
