# Detector testbench: time step

## 1. Observation

With a maximum step of 10 ps or 20 ps, ngspice stopped with "timestep too small" on quiet nodes (a driver inverter, vmid) of the detector, pump and comparator deck at tt, and a detector-only deck stopped the same way right after det_rst fell. With 5 ps the runs completed, but the comparator clocked in the same deck read a +2.2 mV input as 0, where a 2.5 ps run read it as 1. A comparator-only run at 5 ps stopped with "timestep too small" during regeneration.

## 2. Cause

Not isolated. The stops come with Newton failures at any step size after a large step, in circuits of the kit's BSIM-CMG devices; a two-inverter circuit ran at 50 ps without trouble.

## 3. Fix

The testbench runs at a 5 ps maximum step; for the -1 %, 0.6 ns case vm - vr moved by 0.04 mV when the step was halved. A source of no other use puts a breakpoint every 5 ps from just before the comparator clock to the end of the deck. With it, a comparator-only deck at a 5 ps maximum step found the same trip point as at 1 ps (-0.01 mV at tt); without it the deck stopped.
