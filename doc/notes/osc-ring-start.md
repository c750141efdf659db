# Oscillator bench: ring start and singular-matrix warnings

## 1. Observation

With every ring node released at the same voltage, the ring sat at its metastable point (all nodes near vreg/2) for more than 5 ns of simulated time before it started. Holding one ring node low with `.ic` started it at once, but the operating point then printed "Warning: singular matrix" in three forms:

| Setting | Corner | Nodes named in the warning |
|---|---|---|
| `.ic v(xring.n1)=0` | tt | an internal node of the NMOS driving n1, and `xring.n1` |
| `.ic v(xring.n1)=0.05` | ff_hot | `xring.n3` and `xring.n1` |
| 0.05 V and a 1 Tohm shunt on every node | ss_cold | an internal node of the regulator's pair, and the vss source branch (16 of 80 points) |

Each time gmin stepping went on to converge, but the shared run check treats the warning as a failed simulation.

## 2. Cause

A noiseless simulator keeps a symmetric ring balanced until numerical error grows. The held node makes the operating point hard enough that Newton iteration fails at first, and the warning comes from the fallback, dynamic gmin stepping, passing through a singular step.

## 3. Fix

The testbench holds `xring.n1` at 0.05 V, adds `rshunt=1e12` and sets `gminsteps=0`, so the fallback is source stepping. A check of all 80 operating points at tt, ss_cold and ff_hot gave no warning with these settings. Any deck that starts the ring this way, the closed-loop testbench too, needs the same settings.
