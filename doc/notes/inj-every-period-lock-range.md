# Injection: a pulse every period holds 0.744% on the fast side

## Seen
The injection testbench with a pulse in every reference period, each run judged over 16 periods after 8 with a 3 degree repeat and a 0.3 degree slope limit, held +0.744% and lost +0.787% on the high side, and held -0.980% and lost -1.028% on the low side (ss, 4.5 GHz, ratio 18, code 10, schematic, commit 54d4b34, run folder /work/runs/inj/signoff_ss). lock_range_pct is 0.744 against 1.0%.

The lost run on the high side slips twice in the judged periods. The lost run on the low side does not slip. Its phase rings at half the reference rate about a settled value, 18.7 degrees from one period to the next at the start and 3.9 degrees after 24 periods, because near that edge the late side of the curve is steep, close to two degrees of correction for each degree of error, so each pulse turns a small deviation into almost the same deviation of the other sign.

## Cause
The high side holds a fast tank, which the early side of the correction curve must pull back by the whole drift of one period. The early side peaks at +45.7 degrees because the tank runs fast while its swing recovers after a pulse (see the note on the lopsided correction). 1.0% at ratio 18 is 65 degrees a period. The held run removes 48 degrees a period, a little more than the single-pulse peak, and the curve predicts 0.705%.

## Fix
None in the testbench. The early peak must grow by about 18 degrees, which belongs to the core (less phase gained while the swing recovers) and to the switches (a shorter freeze and a fuller collapse). The low side's edge is set by the judging window rather than by a slip, so it is the conservative one, and it does not set the range.
