# Comparator: trip-point testbench

## 1. Observation

1. A staircase of vm - vr with one comparison per step stopped at the first regeneration with "timestep too small" at vm, at a 5 ps maximum step.
2. A bisection in one ngspice run (alterparam, reset and a 0.5 ns transient for each pass) found its operating point in the first pass only. After a pass had latched, dynamic gmin stepping, true gmin stepping and source stepping all failed.

## 2. Cause

The first is the regeneration stop already seen in the detector testbench, which a comb of 5 ps breakpoints cures there. The second was not isolated. The output latch holds either state in reset, so the operating point after a reset has two solutions close together.

## 3. Fix

Each pass starts from zero with `uic` and a comb of 5 ps breakpoints over the whole 0.5 ns pass. Nine passes over ±25.6 mV resolve the trip point to 0.1 mV. The bench reads the StrongARM outputs at the end of each pass and refuses a pass in which they did not split to at least 80 % of the supply.
