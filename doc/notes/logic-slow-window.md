# Logic: a very slow oscillator read as fast

## 1. Observation

With the model's plant, a case whose oscillator was 50 % slow at band 0 failed calibration at band 15 instead of band 0. Every search step had read fast.

## 2. Cause

At band 8 the oscillator ran at a fifth of the target, so neither feedback edge reached the detector before the strobe at the fourth period. Each divided-clock pair then had only its reference edge, and the two incomplete pulses, of opposite signs, left a net charge of one reference period on the fast side. The window of four periods holds both feedback edges only for errors up to about +90 %, while the first search steps meet more (about +130 % at ss_cold for N = 24 with the plant's tuning).

## 3. Fix

The comparison step counts the feedback edges between the restart and the decision from the lock detector's synchronised Gray count. With fewer than two, the divided clock has not made its fall inside the window, and the step reads slow whatever the comparator says. The offset trim, whose feedback input is a copy of the reference, is exempt. The case now ends in `cal_fail` at band 0.
