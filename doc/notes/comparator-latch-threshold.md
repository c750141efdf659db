# Comparator: output latch set by the common-mode droop

## 1. Observation

The first comparator had a NAND SR latch straight on the StrongARM outputs. Each device's threshold was shifted by 10 mV in turn and the trip point found by bisection at tt. The linearized offset sigma came to 5.9 mV (limit 4 mV), and single-fin devices of the latch and of the output buffer contributed up to 2.9 mV each. The nominal trip point was +0.35 mV.

## 2. Cause

Both StrongARM outputs fall together before regeneration separates them. A NAND latch, which switches near half the supply, could be set during that common-mode droop, so the race between the two outputs through the latch, rather than the regenerated decision, set the result.

## 3. Fix

Each output drives a low-threshold inverter (4-fin NMOS, 1-fin PMOS), and the inverters set and clear a NOR SR latch. The cross-coupled NMOS went from 16 to 32 fins. With the same method the offset sigma is 3.44 mV at tt, 3.30 mV at ss_cold and 3.69 mV at ff_hot, set mostly by the 240-fin input pair (2.2 mV per device). The nominal trip point is within one bisection step (0.08 mV) of zero at all three corners.

The NOR latch and its output inverters were later replaced by a 1-fin keeper pair that the two low-threshold inverters write through 2-fin NMOS devices, with cmp_q taken from the pair (21 devices in all, from 27). Each of the ten output devices was shifted by +10 mV and -10 mV in turn at tt, with the latch first written to the opposite decision, and the trip point moved by at most one bisection step (0.047 mV). The writer and keeper devices (2-fin NMOS and 1-fin PMOS) did not move it at ss_cold or ff_hot either. The whole offset sigma was not recomputed for this latch.
