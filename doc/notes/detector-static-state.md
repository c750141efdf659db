# Detector: state held in static gates

## 1. Observation

A node held at 0.735 V by nothing but an off 2-fin NMOS and one inverter input was simulated at the fast corner and 125 C. It fell to 0.596 V after 1 ns, 0.558 V after 3 ns and 0.453 V after 10 ns.

## 2. Cause

LVT subthreshold leakage at 125 C. A divided clock holds its level for up to half a feedback period (2.3 ns at +45 %), and a PFD holds its state from one edge of a pair to the other (up to 3.5 ns at +45 % and 0.6 ns of latency). A TSPC flop leaves its output node floating for those times, so at ff_hot it would lose its level inside the measurement window.

## 3. Fix

The divide-by-2 flops are static master-slave flops with transmission gates, and latch B and both PFD done latches are static cross-coupled gates. The TSPC flops named in the architecture are not used in the detector.
