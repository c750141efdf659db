# Measure pump: single-device current sources

## 1. Observation

The pump was first cut to 22 devices by making every current source and both bias diodes a single device. With the set-only latch detector the detector testbench gave no sign error at any corner, but the least margin at ff_hot fell from 1.21 mV to 0.45 mV and the crossing at 0.6 ns moved from -0.72 % to -0.91 % of the period. At ff_hot the replica integrator rose by up to 45 mV over the ±45 % cases, where it had stayed within a few millivolts.

A later run with stacks of two and three gave crossings near -2 % at ff_hot and two sign errors. In that schematic the internal node of the NMOS stack that feeds pb had the same name as the internal node of the PMOS diode stack, so the two stacks were shorted together.

## 2. Cause

A single 20 nm device has about three times the output conductance of a stack of three. In a DC run at tt of a 12-fin NMOS mirror at 20 uA, the current rose by 46 % per volt of drain voltage near 0.35 V for a single device, 22 % for a stack of two and 16 % for a stack of three. The pb mirror runs at a higher drain voltage than its diode, so the up current exceeds the down current by a few percent, and more at ff_hot. The replica then no longer cancels the main pump's up and down mismatch while vm sits away from vmid.

## 3. Fix

Every source and both diodes are stacks of two equal devices, with unique internal node names (31 devices). The threshold legs switch with an NMOS, which needs no inverter because v stays near vmid, and the reset is a single 8-fin NMOS. In a scratch run of the pump alone (10 uA bias, 1 ns and 0.2 ns pulses, 3.2 ns legs) the calibration slope was 0.103 V/ns up and 0.104 V/ns down at tt, the monitor slope 0.97 and 1.06 V/ns, the monitor current over the thr0 leg 58.5 (54.4 at ff_hot, 58.2 at ss_cold) and the calibration current over the thr1 leg 11.7 (11.1 to 11.8). The pump of stacks of three gave 61.0 and 11.9 at tt in the same run.
