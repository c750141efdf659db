# Logic: a running reference read as lost by the watchdog

## 1. Observation

With the feedback edge jittered by up to 20 ps either side of the reference edge in lock, the watchdog set `ref_lost` in four of eight seeds of the logic bench (seeds 2, 4, 6 and 8 at the tt plant), 34 to 281 cycles after the release. Each time `locked` was cleared, the alarm was raised and the loop reopened. With the feedback period at twice the reference period, `ref_lost` was set 22 cycles after the release.

## 2. Cause

The watchdog sampled a toggle made on the rising reference edge on the rising feedback edge. In lock the two edges are picoseconds apart, so each sample took the toggle from before or after its change at random, and a run of alternating reads looked like a toggle that no longer moved. At a period ratio of 2 each sample sees two changes of the toggle, so it looks frozen at any phase.

## 3. Fix

The watchdog samples a 3-bit Gray count of the reference, advanced on the falling edge, through two flops on `fb`. In lock the count changes half a period from the feedback edge. With three bits a change is seen within eight samples at every period ratio from 0.15 to 7.5, which holds the 0.24 to 5.2 that the bands of the plant tables reach for N = 16 to 24. A stopped reference is still flagged 9 to 12 feedback cycles after its last edge. The seeds above and the half-rate feedback pass in the logic bench, and the watchdog alone passes a sweep of ratios and phases with 20 ps of jitter in Icarus, which a copy with the old toggle fails.
