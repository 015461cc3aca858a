# Loop bench: band sweep's last window without a crossing after it

## What was seen

With the search windows moved later for the rail servo (first window 9 ns after the supply ramp, 2.5 ns after each step), the band sweep at tt stopped with "search_bands: the window needs a rising crossing on each side" (schematic, pre-layout, run folder /work/runs/t2/loop_tt/build/signoff_r1, bench of commit 24187bf, cells of merge b98979d).

## Cause

The sweep's pulse came at the first reference edge 0.2 ns after the last window, here 0.37 ns after it. The last window is band 63, whose period is about 0.75 ns at tt and 1 ns at ss, so the pulse held node A before the tank crossed again. With the old windows the gap was 1.37 ns by chance.

## Fix

The pulse comes at the first reference edge at least 1.2 ns after the last window (PULSE_AFTER_WINDOW_S), which costs up to one reference period of the search deck.
