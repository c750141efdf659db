# Measure pump: offset that grows with divider latency

## 1. Observation

The detector testbench finds where vm - vr crosses zero from its +1 % and -1 % cases. At 0.05 ns of divider latency the crossing is within 0.03 % of the period at every corner. At 0.6 ns it sat at -0.54 % (tt), -0.45 % (ss_cold) and -0.69 % (ff_hot) with the first pump, so an oscillator fast by less than about half a percent reads slow. With the second pump (section 3) the tt crossing was -0.21 % at 0.3 ns and -0.47 % at 0.6 ns, close to linear in the latency.

## 2. Cause

Not fully isolated. Between the pulses of a pair the main integrator sits about I/C times the latency away from vmid (63 mV at 0.6 ns), while the replica stays at vmid, so whatever depends on the integrator voltage at a switching event is not cancelled by the replica. In scratch runs at tt with 0.6 ns, calibration switches of 4, 8 and 16 fins put the crossing at -0.48 %, -0.50 % and -0.50 %, so the switches' channel charge is not the cause (1-fin switches, short of headroom, gave -0.78 %). The candidates left are the recovery of each stacked source as its switch closes, which depends on the integrator voltage, and the sources' output conductance.

## 3. Fix

Partial. The calibration path now has its own 4-fin switches, and the monitor bank's mode switch sits next to the integrator, so in calibration mode no switched node of the monitor bank touches v. That moved the tt crossing at 0.6 ns from -0.54 % to -0.47 %, so charge sharing with the old shared switch node was a small part. With that pump (stacks of three) and the first detector the crossing at 0.6 ns was at -0.48 % (tt), -0.38 % (ss_cold) and -0.72 % (ff_hot), with least margins of 1.69, 1.64 and 1.21 mV. The pump now uses stacks of two and the detector set-only latches. The crossing at 0.6 ns is at -0.49 % (tt), -0.32 % (ss_cold) and -0.72 % (ff_hot). No case reads the wrong sign, and the least margin, at -1 % and 0.6 ns, is 1.67 mV (tt), 1.80 mV (ss_cold) and 1.22 mV (ff_hot). Single devices in place of the stacks moved the ff_hot crossing to -0.91 % and cut its margin to 0.45 mV, so the sources' output conductance is part of the cause. A cascoded source, or a dummy branch that keeps the switch nodes at the integrator voltage, is the next step if the calibration must resolve under 1 % at the greatest latency.
