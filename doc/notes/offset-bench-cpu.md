# Offset bench: CPU time of the trim decisions

## 1. Observation

The offset bench takes 27.6 CPU minutes at tt and 27.7 at ss_cold in sign-off runs of the schematic (185 ngspice processes a corner). The 143 runs of the whole compare path take 10.8 CPU seconds each at tt and make up 93 % of it. In one of them (seed 1, trial code 32, tt), ngspice's own accounting gave 1289 accepted time points and 3122 Newton iterations, with 89 % of the analysis time in the evaluation of its 331 fin devices. The 5 ps largest step alone forces 1090 of the points.

Three ways to take a seed's six trim decisions from one path run were tried on the schematic at tt, against the decisions and vm - vr of the present bench's own trial runs (same netlist, same seeds).

1. The comparator's trip point alone in place of the path's decision. Since the six trial runs of a seed read vm - vr within 0.024 mV of each other (seed 1 at tt; up to 0.056 mV over the 20 seeds, section 4.1), one path run stopped before the clock would give vm - vr for every trial code. The trip point of the comparator alone was found with the bench's trip deck (six-pass search) at 13 trial codes of 12 seeds, chosen where a linear estimate of the trip point put the path's vm - vr within 0.81 mV of it. The table lists them.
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

The path's decision depends on the state of the whole compare path at the clock, not on vm - vr alone, by more than the 0.024 to 0.056 mV that the input load of the trim code accounts for. The difference was not isolated further. The integrators float when the comparator fires, and the trim array's internal nodes sit at an equilibrium of their own for each code, while the comparator alone is driven through 100 ohm and starts from zero 0.25 ns before its clock. A code switched into a saved state disturbs the trim devices' gates on the floating vm, and part of the disturbance is still there 0.3 ns later. A trial decision therefore needs its own window from the start, and every window costs its forced steps of the whole path.

## 3. Fix

None in this pass. The bench kept one whole-path run for each trim trial and the calibration decision, so every printed figure and its CPU time stayed those of the bench before it. Section 4 describes the guarded decisions that followed.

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

## 4. Guarded trial decisions

### 4.1 Observation

A trial decision needs its own path run only where the path's vm - vr lies near the comparator's turn at the trial code. The six trial runs of a seed read vm - vr within 0.056 mV of each other (seed 17 at tt, most seeds within 0.03 mV), so the reading of the code-32 run can stand for the later trials. The comparator alone was therefore searched at every trim trial of the sign-off runs at tt, ss_cold and ff_hot (six passes around the path's reading, the same seeds and codes) and held against the path's decision at that code. Where the path decided against the sign of its vm - vr less the comparator's turn, the distance between the two is the disagreement. The largest are listed in the table below.

| Corner | Driven through 100 ohm (trip deck), 120 trials | Floating inputs, 100 trials after code 32 |
|---|---|---|
| tt      | 0.20 mV (seed 1, code 18)  | 0.24 mV (seed 17, code 5)  |
| ss_cold | 0.30 mV (seed 2, code 58)  | 0.36 mV (seed 1, code 17)  |
| ff_hot  | 0.80 mV (seed 13, code 60) | 0.23 mV (seed 12, code 53) |

Driven through 100 ohm as in the trip deck, the comparator alone disagreed with the path by up to 0.80 mV at ff_hot, and a guard of 0.5 mV would have let five predictions at ff_hot differ from the path's decision. Four of those trials (seed 13 code 60, seed 17 code 12, seed 7 codes 16 and 15) were searched again with changed conditions. A clock 1.75 ns after the supply ramp in place of 0.25 ns moved the turns by 0 to 0.3 mV, and an input common mode equal to the path's (0.374 to 0.379 V in place of 0.3675 V) moved one of them by one 0.1 mV cell. With the inputs floating on their 190 fF from start values set with `.ic`, as the integrators float in the path at the clock, the turns moved by 0.5 to 1.1 mV towards the path's decisions (-5.65 to -4.85 mV, +13.65 to +12.55 mV, +8.95 to +8.45 mV, +11.55 to +10.85 mV). The path had decided 0 at -4.847 mV, 1 at +12.876 mV, 1 at +8.342 mV and 0 at +8.353 mV. The difference therefore comes from the drive of the inputs during the decision, which the 100 ohm source holds and the path leaves floating.

In the floating deck, vm - vr just before the clock differs from its start value by the kick of the comparator's own start-up, by -0.85 to +1.0 mV at tt and -0.34 to +0.78 mV at ss_cold. Read against that value instead of the start value, the disagreement over the 55 and 45 trials within 0.8 mV of the turn grew to 0.55 mV at tt and fell to 0.28 mV at ss_cold. The probe is read against its start value.

The search was replayed on these results for a guard band of several widths around the reading of the seed's last path run, counting the path runs a corner would need (120 trials, code 32 included) and the predictions that differ from the path's decision. The table gives the counts for the floating deck.

| Guard | Path runs tt | ss_cold | ff_hot | Predictions that differ |
|---|---|---|---|---|
| 0.3 mV | 49 | 45 | 50 | 1 (ss_cold) |
| 0.4 mV | 59 | 51 | 59 | 0 |
| 0.5 mV | 65 | 55 | 68 | 0 |
| 0.6 mV | 72 | 58 | 70 | 0 |

### 4.2 Fix

The first trial (code 32) runs the path as before. Every later trial is first probed: one ngspice run of the comparator alone at the trial code, its inputs floating from start values 0.5 mV below and 0.5 mV above the reading of the seed's last path run, one pass each. When both passes decide 1, the turn lies more than 0.5 mV below the reading and the trial takes 1 without a path run; when both decide 0 it takes 0. Otherwise the path runs, and its reading serves the trials after it. The 0.5 mV guard is 1.4 times the largest disagreement found (ss_cold) and twice the largest at tt and ff_hot. The trim step, its nonlinearity and the seed's own trim mismatch need no allowance, because every probe runs at the trial's own code with the seed's own devices.

The bench fails on a probe whose passes decide 1 below and 0 above, on a probe run with a missing, short or weak pass, and on a trail whose predicted decision does not rest on two passes at least one guard beyond the reading on its own side. That last check is written apart from the decision. The bench's tests apply two deliberate test bugs to a copy of the bench (probes at a quarter of the guard, an inverted decision), and the check fails both. No check at run time can see a disagreement wider than the guard: only a path run of the trial could, so a change to the comparator or the path needs the comparison of section 4.1 again.

The path offset is now the mean vm - vr of the trials that ran the path, not of all six, so it moved by up to 0.04 mV a seed. The bench prints trials_predicted and trials_simulated as figures and its CPU time by kind of run on its log. The trip searches, the calibration decision and the nominal runs are unchanged.

### 4.3 CPU time

The table gives the CPU time of the offset bench on the schematic (`signoff sim signoff/stravik.toml offset --corner CORNER`, the bench's own pool of two processes, eight designers' jobs on the machine). The CPU time of one run rose with the load: the path runs took 11.5 to 13.5 s here against 10.8 s in the sign-off runs. The last column therefore also projects the bench before this change from the same run's mean time of each kind, for its 143 path and 42 trip runs.

| Corner | Path runs | Probe runs | Trip runs | Bench | Before, sign-off run | Before, projected at the same load |
|---|---|---|---|---|---|---|
| tt      | 86 x 11.55 s | 100 x 0.79 s | 42 x 2.69 s | 19.75 min | 27.6 min (-28 %) | 29.40 min (-33 %) |
| ss_cold | 75 x 13.54 s | 100 x 0.95 s | 42 x 3.25 s | 20.78 min | 27.7 min (-25 %) | 34.55 min (-40 %) |
| ff_hot  | 86 x 12.01 s | 100 x 0.83 s | 43 x 2.82 s | 20.61 min | 27.7 min (-26 %) | 30.60 min (-33 %) |

Against the sign-off runs the three corners take 61.1 CPU minutes in place of 83, 26 % less. The aim of 35 % a corner is not reached. About 40 % of the trials still run the path, and the code-32 run, the calibration decision, the nominal runs and the trip searches are fixed at 43 path runs and 42 trip runs. A narrower guard would save about 11 s for every path run it avoids, but at 0.4 mV it would cover the largest disagreement at ss_cold by only 0.04 mV.

### 4.4 Decisions seed by seed

Every seed's trail of six decisions and its final code were the same as in the sign-off runs at all three corners. The table lists each trail (final code in parentheses) and the codes whose decisions were predicted.

| Seed | tt trail | tt predicted | ss_cold trail | ss_cold predicted | ff_hot trail | ff_hot predicted |
|---|---|---|---|---|---|---|
| 1 | 32:1 16:0 24:1 20:1 18:1 17:0 (17) | 16 24 20 | 32:1 16:0 24:1 20:1 18:1 17:0 (17) | 24 20 18 | 32:1 16:0 24:1 20:1 18:1 17:0 (17) | 16 24 20 18 |
| 2 | 32:0 48:0 56:1 52:0 54:1 53:0 (53) | 48 56 | 32:0 48:0 56:0 60:1 58:1 57:0 (57) | 48 | 32:0 48:1 40:0 44:0 46:0 47:0 (47) | 48 40 44 46 |
| 3 | 32:0 48:1 40:1 36:1 34:0 35:1 (34) | 48 40 | 32:0 48:1 40:1 36:0 38:1 37:1 (36) | 48 40 | 32:0 48:1 40:1 36:0 38:1 37:1 (36) | 48 40 |
| 4 | 32:0 48:1 40:1 36:0 38:0 39:0 (39) | 48 40 36 38 39 | 32:0 48:1 40:1 36:0 38:0 39:0 (39) | 48 40 36 38 39 | 32:0 48:1 40:1 36:0 38:1 37:0 (37) | 48 40 36 |
| 5 | 32:1 16:1 8:0 12:1 10:0 11:1 (10) | 16 8 11 | 32:1 16:1 8:1 4:0 6:1 5:0 (5) | 16 8 6 | 32:1 16:0 24:1 20:0 22:1 21:1 (20) | 16 24 22 |
| 6 | 32:0 48:0 56:0 60:1 58:1 57:1 (56) | 48 60 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 63 | 32:0 48:1 40:0 44:0 46:1 45:1 (44) | 48 40 46 |
| 7 | 32:1 16:1 8:0 12:0 14:0 15:1 (14) | 16 8 12 | 32:1 16:1 8:1 4:0 6:0 7:1 (6) | 16 8 4 | 32:1 16:1 8:0 12:0 14:0 15:0 (15) | 8 12 14 15 |
| 8 | 32:1 16:1 8:0 12:0 14:0 15:0 (15) | 16 8 12 | 32:1 16:1 8:0 12:1 10:1 9:0 (9) | 16 12 10 | 32:1 16:0 24:1 20:1 18:1 17:1 (16) | 24 20 18 |
| 9 | 32:0 48:1 40:0 44:1 42:0 43:1 (42) | 48 40 44 | 32:0 48:0 56:1 52:1 50:0 51:0 (51) | 48 56 52 | 32:0 48:1 40:1 36:0 38:0 39:1 (38) | 48 36 |
| 10 | 32:0 48:1 40:1 36:1 34:0 35:0 (35) | 48 40 36 | 32:1 16:0 24:0 28:1 26:0 27:0 (27) | 16 24 26 27 | 32:0 48:1 40:1 36:0 38:1 37:0 (37) | 48 40 |
| 11 | 32:1 16:0 24:0 28:1 26:0 27:1 (26) | 16 28 | 32:1 16:0 24:1 20:0 22:0 23:0 (23) | 16 20 22 23 | 32:1 16:0 24:1 20:0 22:0 23:0 (23) | 16 20 22 23 |
| 12 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 63 | 32:0 48:0 56:1 52:0 54:1 53:0 (53) | 48 56 |
| 13 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 63 | 32:0 48:0 56:0 60:0 62:1 61:1 (60) | 48 56 |
| 14 | 32:1 16:0 24:0 28:0 30:1 29:0 (29) | 16 24 28 | 32:1 16:0 24:0 28:0 30:1 29:1 (28) | 16 24 | 32:0 48:1 40:1 36:1 34:1 33:0 (33) | 48 40 36 34 |
| 15 | 32:0 48:0 56:0 60:0 62:1 61:0 (61) | 48 56 | 32:0 48:0 56:0 60:0 62:0 63:0 (63) | 48 56 60 62 63 | 32:0 48:0 56:1 52:0 54:1 53:0 (53) | 48 |
| 16 | 32:1 16:1 8:0 12:1 10:0 11:0 (11) | 8 10 11 | 32:1 16:1 8:1 4:0 6:0 7:0 (7) | 16 4 6 7 | 32:1 16:0 24:1 20:0 22:1 21:1 (20) | 16 24 22 |
| 17 | 32:1 16:1 8:1 4:0 6:1 5:0 (5) | 16 8 6 | 32:1 16:1 8:1 4:1 2:1 1:1 (0) | 16 8 4 2 1 | 32:1 16:1 8:0 12:1 10:0 11:1 (10) | 16 8 |
| 18 | 32:0 48:1 40:1 36:0 38:1 37:1 (36) | 48 | 32:0 48:1 40:0 44:1 42:1 41:1 (40) | 48 | 32:0 48:1 40:1 36:1 34:0 35:0 (35) | 48 40 34 35 |
| 19 | 32:1 16:0 24:1 20:0 22:1 21:1 (20) | 16 24 22 21 | 32:1 16:0 24:1 20:1 18:1 17:1 (16) | 24 20 18 | 32:1 16:0 24:1 20:0 22:1 21:1 (20) | 16 24 22 |
| 20 | 32:0 48:0 56:1 52:1 50:0 51:1 (50) | 48 56 | 32:0 48:0 56:1 52:0 54:0 55:1 (54) | 48 52 | 32:0 48:0 56:1 52:1 50:1 49:1 (48) | 56 52 |
| Predicted | | 57 of 120 | | 68 of 120 | | 57 of 120 |

### 4.5 Figures

Every figure that comes from the trip searches, the calibration decisions or the nominal runs printed the same digits as in the sign-off runs at all three corners, among them residual_3sigma_pct, decision_errors, trip_disagreements, trim_failures and copy_delay_ns. The figures built on the path offset moved, as the table shows (sign-off run, then guarded run).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| path_offset_sigma_mv     | 6.16194, 6.16014   | 6.85352, 6.83813   | 5.76653, 5.75968   |
| total_offset_sigma_mv    | 6.76813, 6.7657    | 7.35482, 7.33921   | 6.58898, 6.57978   |
| total_offset_mean_mv     | 0.171664, 0.170617 | 0.333173, 0.336595 | 0.138054, 0.136974 |
| trim_range_sigma         | 1.659, 1.65975     | 1.15119, 1.15318   | 2.25558, 2.2589    |
| trim_residual_3sigma_pct | 0.349524, 0.351208 | 1.39857, 1.38044   | 0.740528, 0.749694 |

The largest change is 1.3 % of trim_residual_3sigma_pct at ss_cold, where five seeds ran out of the trim range and took their path offset from the code-32 run alone, and none of these figures gates sign-off.
