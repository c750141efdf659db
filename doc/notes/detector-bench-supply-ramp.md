# Detector testbench: supply step at the start

## 1. Observation

In the offset bench at tt, mismatch seed 20 stopped at 7.8 ps of the trim comparison for bit 2 with "timestep too small" at vmid. The same deck with the supply ramped over 20 ps, or with a 0.2 ps first step, ran to the end. With the 20 ps ramp, seed 5 then stopped the same way at 14 ps of its comparison for bit 0; a 100 ps ramp or a 0.2 ps first step each cured that deck.

## 2. Cause

The testbench skips the operating point and starts every node from zero but vmid and the integrators, so the supply stepped from 0 to vdd at the first time point. Whether Newton converged through that step depended on the device thresholds.

## 3. Fix

The supply of the detector and offset testbenches ramps from zero over 100 ps, and the first time step is 0.2 ps. Both decks that had stopped run to the end with the two changes together. The ramp ends well inside the 1.5 ns hold at the start, so no measured edge moves.
