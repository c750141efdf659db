# Measure pump: threshold legs act in one direction

## 1. Observation

The threshold legs (thr0, I/57 for one reference period; thr1, one band step) source current into the replica integrator, so they raise vr. A comparison with a leg on therefore reads cmp_q = 1 only when the oscillator is fast by more than the threshold.

## 2. Cause

The pin lists of mpump and freq_compare carry one enable per leg and no sign. The monitor needs thresholds of both signs (+theta and -theta in turn), and the end-band check needs an outward threshold that points to the slow side at band 0 and to the fast side at band 15.

## 3. Fix

None yet. The -theta comparison and the slow-side check at band 0 need either a sinking copy of each leg with a sign input, or the legs of the main pump brought out on their own freq_compare pins (a leg on the main pump raises vm, which is the opposite threshold). Either changes a fixed pin list.
