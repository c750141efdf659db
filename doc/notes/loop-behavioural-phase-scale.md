# Behavioural ring: Newton iterations on the phase node

## 1. Observation

The first settling run, with the ring, level restore and dividers behavioural, took more CPU per simulated nanosecond than the whole transistor loop. Over the first 5 ns at tt it needed 8798 Newton iterations for 1339 time points, against 3403 for 1289 points with the behavioural block taken out. Removing the clock output, the feedback output or the reset tracking one at a time did not change the count. The phase integrator alone (1 A per Hz into 1 F) brought it to 12261.

## 2. Cause

The phase deviation was integrated as a current of 1 A per Hz, so the branch carried up to 1e8 A while the loop is near lock. The current test of the Newton loop compares the residual with `abstol` (1 pA) plus `reltol` times the current, and near zero deviation the rounding noise of a 1e8 A term (about 1e-8 A) stays above that. Time points ran to the iteration limit or were cut.

## 3. Fix

The phase deviation is integrated as 1 pA per Hz into 1 pF, which gives the same node voltage in cycles with currents of circuit size. The same 5 ns then took 3793 iterations. The held phase of the divider reset uses 1 mA per cycle into 1 fF for the same reason.
