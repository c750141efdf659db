# Pump-bias check passed an iref that had not started

## 1. Cause

The compare decks check that ib_m and ib_r have settled by the release, from their drift over the last nanosecond. A seed whose iref never leaves its zero state holds both nodes at a flat 0 V, which has no drift, so the check passed it. Its pumps then run on almost no current, and its residual comes out falsely small.

## 2. Fix

The check now also bounds the level of both nodes at the release, and a run outside the window fails as a simulation would. The nominal levels below were read at the release of one plain detector case (+1 %, 0.05 ns latency) at each corner (schematic, tt from the detector bench's run, ss_cold and ff_hot from scratch runs of the same deck).

| Corner | ib_m, ib_r at the release (V) |
|---|---|
| ff_hot  | 0.292 |
| tt      | 0.316 |
| ss_cold | 0.333 |

The window runs from 0.19 to 0.435 V, 0.1 V beyond the lowest and highest nominal level. That is about four times the spread that the seeded thresholds of the pump diode and of iref's leg should give, which is an estimate and was not taken from a seed run.
