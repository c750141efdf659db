# Offset bench: CPU time of the trim decisions

## 1. Observation

The offset bench takes 27.6 CPU minutes at tt and 27.7 at ss_cold in sign-off runs of the schematic (185 ngspice processes a corner). The 143 runs of the whole compare path take 10.8 CPU seconds each at tt and make up 93 % of it. In one of them (seed 1, trial code 32, tt), ngspice's own accounting gave 1289 accepted time points and 3122 Newton iterations, with 89 % of the analysis time in the evaluation of its 331 fin devices. The 5 ps largest step alone forces 1090 of the points.

Three ways to take a seed's six trim decisions from one path run were tried on the schematic at tt, against the decisions and vm - vr of the present bench's own trial runs (same netlist, same seeds).

1. The comparator's trip point alone in place of the path's decision. Since the six trial runs of a seed read vm - vr within 0.024 mV of each other, one path run stopped before the clock would give vm - vr for every trial code. The trip point of the comparator alone was found with the bench's trip deck (six-pass search) at 13 trial codes of 12 seeds, chosen where a linear estimate of the trip point put the path's vm - vr within 0.81 mV of it. The table lists them.
2. A snapshot of the code-32 path run taken 30 ps before the clock (`snsave`), loaded once for every trial code (`snload`, the code's sources changed with `alter`, then `resume`). Loaded at code 32, it read vm - vr 1.128 mV at the clock and the same decision as the whole run, for 2.4 CPU seconds. Switching to any other trial code pulled vm down by 4.8 mV within 2 ps, and 1.95 to 2.02 mV of that was still there at the clock. With the snapshot 0.3 ns before the clock, 0.62 to 0.68 mV was left, and codes 18 and 20 decided 0 where their own runs decided 1.
3. A restart from the node voltages 30 ps before the clock with `.ic` and `uic`. The kit's devices have internal nodes (`#di`, `#t`) that `.ic` does not reach ("IC on non-existent node"), so they start from zero. The restart moved the common mode of vm and vr by 30 mV and vm - vr by 2 mV.

The path's decisions and the comparator-alone trip points are compared in the table below (seed, code, vm - vr of the path run before its clock, its decision, the trip point alone and the decision it predicts).

| Seed | Code | vm - vr (mV) | Path decision | Trip alone (mV) | Predicted |
|---|---|---|---|---|---|
| 1  | 18 | +1.149  | 1 | +1.35  | 0 |
| 1  | 17 | +1.151  | 0 | +1.95  | 0 |
| 2  | 53 | -4.388  | 0 | -4.25  | 0 |
| 3  | 35 | -0.762  | 1 | -0.75  | 0 |
| 4  | 40 | -0.138  | 1 | -0.95  | 1 |
| 5  | 11 | +6.555  | 1 | +6.35  | 1 |
| 6  | 57 | -7.587  | 1 | -7.75  | 1 |
| 7  | 15 | +9.403  | 1 | +9.35  | 1 |
| 8  | 16 | +4.377  | 1 | +2.55  | 1 |
| 14 | 30 | +2.042  | 1 | +2.05  | 0 |
| 16 | 12 | +3.538  | 1 | +3.65  | 0 |
| 17 | 6  | +14.086 | 1 | +13.65 | 1 |
| 18 | 36 | -1.064  | 0 | -1.05  | 0 |

Four of the 13 decisions differ. Two of them lie within the 0.1 mV cell of the trip search (seeds 3 and 14), but at seed 1 the path decided 1 with vm - vr 0.20 mV below the trip point alone, and at seed 16 0.11 mV below it, while at seed 2 it decided 0 with vm - vr 0.14 mV below. Note that no single shift of the trip points can reproduce all three. Setting the trip deck's common mode to 0.3596 V (that of seed 1's path at its clock) in place of 0.35 V moved the trip points of seeds 1, 16 and 2 by one 0.1 mV cell each, one of them upward, and changed none of the predictions.

## 2. Cause

The path's decision depends on the state of the whole compare path at the clock, not on vm - vr alone, by more than the 0.024 mV that the input load of the trim code accounts for. The difference was not isolated further. The integrators float when the comparator fires, and the trim array's internal nodes sit at an equilibrium of their own for each code, while the comparator alone is driven through 100 ohm and starts from zero 0.25 ns before its clock. A code switched into a saved state disturbs the trim devices' gates on the floating vm, and part of the disturbance is still there 0.3 ns later. A trial decision therefore needs its own window from the start, and every window costs its forced steps of the whole path.

## 3. Fix

None. The bench keeps one whole-path run for each trim trial and the calibration decision, so every printed figure and its CPU time are those of the present bench.

Even with decisions that agreed, one path run for each seed's trim would leave about 9.8 CPU minutes a corner, as the following table of projected CPU time at tt shows. Its per-run times are those of the sign-off run at tt. A path run stopped before the clock keeps 1112 of the 1288 points it writes, and a pass of the trip deck takes 0.37 s on average.

| Runs | Present bench | One path run for each seed's trim |
|---|---|---|
| trim windows, each seed | 6 x 10.8 s | 9.3 s |
| trim decisions, each seed | in the windows | 6 x 0.37 s |
| calibration decision, each seed | 10.8 s | 10.8 s |
| trip points before and after, each seed | 5.0 s | 5.0 s |
| nominal path and trim step, once | 40 s | 40 s |
| bench, 20 seeds | 27.6 min | 9.8 min (projected) |

The figures of the present bench at tt follow, from the sign-off run of the offset bench on the schematic.

| Figure | tt |
|---|---|
| offset_sigma_mv | 3.038 |
| offset_mean_mv | -0.26 |
| path_offset_sigma_mv | 6.1619 |
| total_offset_sigma_mv | 6.7681 |
| total_offset_mean_mv | 0.17166 |
| trim_step_mv | 0.35625 |
| trim_range_sigma | 1.659 |
| gain_mv_per_pct | 3.2546 |
| trim_step_pct | 0.10946 |
| residual_mean_pct | -0.30637 |
| residual_3sigma_pct | 4.1136 |
| residual_worst_pct | 2.3676 |
| latency_term_pct | -0.11415 |
| trim_residual_3sigma_pct | 0.34952 |
| trip_disagreements | 1 |
| decision_errors | 8 |
| trim_failures | 2 |
| copy_delay_ns | 0.039432 |
| seeds | 20 |

The comparison also shows that the trip point alone, which the bench uses for the trimmed trip and for trip_disagreements, can differ from the threshold of the path's own decision by 0.2 mV, about 0.06 % of period in calibration mode.
