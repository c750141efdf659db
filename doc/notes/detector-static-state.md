# Detector: state held in static gates

## 1. Observation

A node held at 0.735 V by nothing but an off 2-fin NMOS and one inverter input was simulated at the fast corner and 125 C. It fell to 0.596 V after 1 ns, 0.558 V after 3 ns and 0.453 V after 10 ns.

## 2. Cause

LVT subthreshold leakage at 125 C. A divided clock holds its level for up to half a feedback period (2.3 ns at +45 %), and a PFD holds its state from one edge of a pair to the other (up to 3.5 ns at +45 % and 0.6 ns of latency). A TSPC flop leaves its output node floating for those times, so at ff_hot it would lose its level inside the measurement window.

## 3. Fix

Every state of the detector is held in a static latch. Each input clock drives a chain of four set-only latches (armed, first edge, clock low, second edge), each a 1-fin cross-coupled inverter pair that a 4-fin series stack sets and det_rst clears. The PFDs need no latches of their own because the latch outputs stay high until det_rst. The TSPC flops named in the architecture are not used in the detector.
