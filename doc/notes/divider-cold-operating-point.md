# Divider testbench: no operating point at ss_cold

## 1. Observation

At ss_cold the prescaler deck stopped before the first time point with "Timestep too small; initial timepoint". Dynamic gmin stepping, true gmin stepping and source stepping all failed. The same deck ran at tt and ff_hot. Setting gmin to 1e-15 or 1e-13, raising gminsteps and srcsteps, or adding rshunt of 1e12 ohm did not help.

## 2. Cause

The TSPC flops leave several nodes without a DC path while the clock is at a fixed level, and at -40 C on the slow models their leakage is too small for the DC solution to settle.

## 3. Fix

The divider testbench starts its transient from zero on every node (uic) and holds rst for the first nanosecond. The reset forces the prescaler into its hold state and loads the counters within a few clock cycles, so the state at the release does not depend on the start. The closed loop and any other deck that holds a TSPC flop will meet the same limit at ss_cold.
