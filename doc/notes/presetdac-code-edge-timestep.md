# Preset DAC: time step lost at code edges

## 1. Observation

The preset bench drives the six code bits and `dir` through 1 kohm with edges of 30 to 60 ps. At tt, with `iref`, `presetdac` and `lf` on transistors, ngspice stopped with "Timestep too small" 14 to 45 ps after an edge started, each time naming `xiref.vset`, `vmid` or a source branch. It happened with the NAND-gated legs and with the series-switch legs, with trap and with gear, at maximum steps of 20 and 10 ps, at codes that moved from run to run (39 to 40, 45 to 46, 2 to 3, the `dir` edge at code 0). A 5 ps maximum step, or 1 fF on every leg node in place of the 0.15 fF wire load, let the failing 30 ns runs finish, but neither held over the whole staircase.

## 2. Cause

Not found. Extra capacitance on `vset` or `vmid` did not help, so the named node is not where the step collapses. The leg nodes between a switch and its resistor carry only the wire load, and the kit's devices carry no junction capacitance here.

## 3. Status

The bench now runs every transient at a 5 ps maximum step, at which the staircase and the settling run finished at tt and ss_cold. The cause is still open, and the smaller step costs about four times the CPU time, so the bench takes several CPU minutes a corner.

Every dc operating point of the DAC with a changed code also fell into gmin stepping, and with the filter in the deck the stepping met a singular matrix on its trim switches, which the shared run check counts as a failed run. The bench therefore takes the levels from a transient staircase of 3 ns a code without the filter.
