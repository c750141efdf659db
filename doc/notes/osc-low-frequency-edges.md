# Oscillator bench: too few edges at the slow corner

## 1. Observation

The first full sweep at ss_cold stopped at band 13 with vctrl = 0.133 V: only 3 rising edges of ck arrived after the 1.5 ns settling time in a 4.5 ns run.

## 2. Cause

At the low end of the window at ss_cold the slow bands run near 1 GHz. A single run length that suits those points would make the whole sweep several times longer.

## 3. Fix

The testbench runs every point for 4.5 ns first. A point with fewer than four edges after settling is run again in a second deck, long enough for five periods at the frequency its first edges show (at most 12 ns). A point that still has too few edges fails the testbench.
