# Measure pumps biased by iref in the compare testbenches

## 1. Design

In the core both measure pumps take their bias from two 4-fin legs of iref, ib_mpm into the main pump and ib_mpr into the replica. The detector and offset testbenches fed each pump from an ideal 10 uA source instead, so neither the corner spread of the legs nor their mismatch reached a figure. Every compare deck of both testbenches now places iref and takes the pumps' bias from those two legs. The model bench's detector cases run the detector testbench's own deck, so they carry the change too. The RC-trim testbench already fed its pumps from iref, and no other testbench holds a measure pump or freq_compare.

The connections of iref in the decks are listed in the table below.

| iref port | Deck node | Load in the deck |
|---|---|---|
| ib_mpm | ib_m | ib of the main measure pump |
| ib_mpr | ib_r | ib of the replica measure pump |
| ib_cp, ib_ldo, ib_pre | same names | a 2-fin diode-connected NMOS each |
| vb | vb | gate of a 2-fin NMOS |
| vmid | vmid_bias | none |

The other outputs are loaded as in the RC-trim testbench, not by the input devices of the pump, regulator and preset DAC. They reach the measure legs only through pbias, whose level the reference loop sets, so the choice moves no DC current of the two legs. The compare path keeps the testbench's 2 kohm / 2 kohm vmid string, because the integrators must be back at vmid within the hold (design note on the detector testbench's operating point). iref's own string then sets only its tap and is left apart from the compare path's vmid.

In the offset bench iref is flattened like the compare path. Each of its fin devices takes a delvtrand drawn from the seed and its hierarchical name alone (xiref_NO4, xiref_NO5 and so on) with the corner's one-fin sigma, so every seed moves both legs and the reference loop that sets them. The nominal runs (trim step, gain and latency term) keep every device at its nominal threshold.

## 2. Start of the bias

iref starts with pbias at vdd and slews it down through its 0.25 pF (design note on the current reference's start-up). The leg currents were read in a scratch deck of iref, its loads and both pumps parked, with the testbench's 100 ps supply ramp (schematic). The table gives the current of one leg and the time by which it has come within 0.1 % of it.

| Corner | Leg current (uA) | Within 0.1 % by (ns) |
|---|---|---|
| tt      | 10.19 | 8  |
| ss_cold | 7.82  | 11 |
| ff_hot  | 13.89 | 4  |

The hold of det_rst at the start of every deck is therefore 15 ns in place of 1.5 ns. Each run checks that ib_m and ib_r moved less than 0.1 mV (about 0.15 % of the leg current at ss_cold) over the last nanosecond before the release, and fails otherwise. The largest move in the runs below was 0.026 mV (offset bench at ss_cold, 83 path runs).

Note that the longer hold also brings the integrators back to vmid before the release. In the ±1 % cases at tt vr reads 0.3496 to 0.3498 V before the clock, against 0.3585 to 0.3588 V with the 1.5 ns hold, which left part of the start-up kick. The hold costs CPU time: a path run of the offset bench takes 19.8 s at tt and 28.2 s at ss_cold, against 11.5 s (design note on the offset bench's CPU time) and 8.8 s (run of the tree before) without iref, and the bench 26.8 and 41.9 CPU minutes a corner (table in section 4).

## 3. Netlist of iref

The sign-off configuration names freq_compare as the only cell of the detector and offset benches, so the netlist they receive holds no iref. Until iref is added to those two cell lists, both benches include iref's netlisted schematic (build/iref.spice, the file that the configuration names as iref's schematic) and print the file they took on their log (`# iref from ...`). The bench fails when neither file defines iref. The model bench lists iref among its cells and takes it from its own netlist.

## 4. Figures

The figures below are from `signoff sim signoff/stravik.toml BENCH --corner CORNER` on the schematic. The detector testbench gave the figures in the table below. The tt column before the change is a run of the tree before it, and the ss_cold column before is from the design note on the measure pump's calibration matching. No figure of the tree before the change at ff_hot was at hand. Every case kept its sign at every corner, and the least margin fell to 0.82 mV at ff_hot.

| Figure | tt before | tt iref | ss_cold before | ss_cold iref | ff_hot iref |
|---|---|---|---|---|---|
| sign_errors | 0 | 0 | 0 | 0 | 0 |
| cases | 26 | 26 | 26 | 26 | 26 |
| undecided | 0 | 0 | | 0 | 0 |
| worst_margin_mv | 1.660 | 1.622 | 1.79 | 1.384 | 0.820 |
| gain_mv_per_pct | 3.568 | 3.654 | | 2.282 | 6.427 |
| offset_pct_least_latency | 0.0075 | 0.0122 | | 0.0501 | -0.0004 |
| offset_pct_greatest_latency | -0.477 | -0.499 | -0.30 | -0.316 | -0.858 |
| CPU (min), ngspice and Python | 4.1 | 10.5 | | 13.7 | 14.9 |

The offset testbench (20 seeds) gave the figures in the table below. The tt column before the change is from the design note on the offset bench's CPU time (sign-off run, with the path figures of its guarded run) and the clean-clone CI run of 330a015. The ss_cold column before is a run of the tree before the change at ss_cold.

| Figure | tt before | tt iref | ss_cold before | ss_cold iref |
|---|---|---|---|---|
| offset_sigma_mv | 3.038 | 3.038 | 2.875 | 2.875 |
| offset_mean_mv | -0.26 | -0.26 | -0.215 | -0.215 |
| path_offset_sigma_mv | 6.160 | 6.249 | 6.838 | 6.304 |
| total_offset_sigma_mv | 6.766 | 6.895 | 7.339 | 6.924 |
| total_offset_mean_mv | 0.171 | -0.091 | 0.337 | 0.094 |
| trim_step_mv | 0.356 | 0.356 | 0.275 | 0.275 |
| trim_range_sigma | 1.660 | 1.640 | 1.153 | 1.258 |
| gain_mv_per_pct | 3.255 | 3.317 | 2.615 | 2.097 |
| trim_step_pct | 0.1095 | 0.1074 | 0.1052 | 0.1311 |
| residual_mean_pct | -0.306 | -0.394 | -0.459 | -0.575 |
| residual_3sigma_pct | 4.114 | 4.243 | 5.225 | 6.232 |
| residual_worst_pct | 2.368 | 3.350 | 3.538 | 5.359 |
| latency_term_pct | -0.114 | -0.126 | -0.073 | -0.093 |
| trim_residual_3sigma_pct | 0.351 | 0.912 | 1.380 | 2.054 |
| trip_disagreements | 1 | 1 | 0 | 0 |
| decision_errors | 8 | 8 | 6 | 7 |
| trim_failures | 2 | 3 | 5 | 5 |
| copy_delay_ns | 0.0394 | 0.0394 | 0.0464 | 0.0464 |
| trials_predicted | 57 | 68 | 68 | 60 |
| trials_simulated | 63 | 52 | 52 | 60 |
| CPU (min) | 21.9 | 26.8 | 13.9 | 41.9 |

The offset testbench was also run with the change at ff_hot. The table below sets its figures beside those of the tree before it, from the clean-clone CI run of 330a015 and the design note on the offset bench's CPU time (guarded run). Figures that neither source gives are left empty.

| Figure | ff_hot before | ff_hot iref |
|---|---|---|
| offset_sigma_mv | 3.37 | 3.375 |
| path_offset_sigma_mv | 5.760 | 6.821 |
| total_offset_sigma_mv | 6.580 | 7.507 |
| total_offset_mean_mv | 0.137 | -0.285 |
| trim_range_sigma | 2.259 | 1.960 |
| gain_mv_per_pct | | 5.738 |
| residual_mean_pct | | -0.266 |
| residual_3sigma_pct | 3.27 | 2.949 |
| residual_worst_pct | | 1.667 |
| latency_term_pct | | -0.110 |
| trim_residual_3sigma_pct | 0.750 | 0.553 |
| trip_disagreements | | 0 |
| decision_errors | | 7 |
| trim_failures | 0 | 3 |
| trials_predicted | 57 | 62 |
| trials_simulated | 63 | 58 |
| CPU (min) | 21.7 | 43.2 |

The residual is worse at tt and ss_cold and stays far over its 0.3 % limit at every corner. At ff_hot it reads lower than before. The legs run there at 13.89 uA, 39 % above the ideal sources, which raises the gain, but neither source gives the gain before the change, so the share of that was not found. Three seeds (12, 13 and 15) now run out of the trim range at ff_hot, where none did before. The comparator-alone figures (offset_sigma_mv, trim_step_mv) did not move, since those decks hold no pump. Taken in vm - vr, the residual at three sigma is 13.4 mV before and 14.1 mV with iref at tt, and 13.7 and 13.1 mV at ss_cold. At ss_cold the rise in percent of period therefore comes from the lower gain (legs at 7.82 uA, 2.10 against 2.61 mV per %), not from the legs' mismatch. The runs do not separate the mismatch from the integrators' start at vmid.

trim_residual_3sigma_pct grew at tt from 0.35 to 0.91 %. The three seeds out of the trim range (12, 13 and 15) account for part of it, and the 17 seeds inside it give 0.74 %. The path offsets moved seed by seed, and some now fall where the trim has a wide step. Seed 7 at tt reads +7.36 mV on the path (+9.40 mV before). The comparator alone turns above +7.86 mV at code 8 and below +6.86 mV at code 16 (guarded probes), and at +9.35 mV at code 15 (trip search), so no code turns within 1.5 mV of the reading. This wide step of seed 7's trim at the carry into bit 4 was not looked into further. The comparator-alone decks are those of the tree before the change, and only the path offset moved onto the step (design note on the residual of the trim comparison).

## 5. Guard of the trim decisions

The guarded trim decisions rest on a largest disagreement between the path's decision and the floating comparator alone of 0.36 mV, measured on the tree before this change (design note on the offset bench's CPU time, section 4.1). The change leaves the comparator-alone decks as they were but changes every path run. trip_disagreements stayed at 1 at tt and at 0 at ss_cold, and read 0 at ff_hot.

The comparison of section 4.1 was repeated on the trials that ran the path in the runs above. The comparator alone was searched with floating inputs (six passes of 0.1 mV around the path's reading) at each such trial with the seed's own devices. The table gives the largest disagreement and the trials compared (those whose turn lay outside the ±3.2 mV span, all at code 32, are left out).

| Corner | Path trials | Compared | Largest disagreement |
|---|---|---|---|
| tt      | 52 | 38 | 0.355 mV (seed 6, code 58) |
| ss_cold | 60 | 48 | 0.172 mV (seed 9, code 42) |
| ff_hot  | 58 | 43 | 0.405 mV (seed 1, code 22) |

All three stay inside the 0.5 mV guard, but the change does move them. At tt the largest is 0.355 mV against 0.24 mV before, and at ff_hot 0.405 mV against 0.23 mV, so the guard covers the largest disagreement found by 1.23 times in place of 1.4. The trials that the guard predicted were not run on the path, so a disagreement beyond the guard at one of them cannot be seen here. The repeat is therefore not the whole comparison of section 4.1, which ran every trial.

## 6. Not run

The model bench, whose detector cases now carry iref and the longer hold, was not run with this change.
