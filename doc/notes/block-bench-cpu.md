# Block and model benches: CPU time

## 1. Observation

Every bench below was run at tt through `signoff sim signoff/stravik.toml BENCH --corner tt` on the schematics of one tree, one ngspice process at a time for the pump, preset and model benches (`PLL_JOBS=1`) and in their own two lanes for the detector and divider, with the CPU seconds of each ngspice process taken from its own resource usage as `ngspice.run_timed` reads it. The bench totals add the Python process. Other jobs loaded the machine throughout, and an unchanged deck took from 7 % to 51 % more CPU in a later run (the pump's unpark deck 73.9 and 79.2 s, the model's preset levels 10.9 and 16.5 s), so the time points of the changed runs are given beside their CPU below. The divider, detector, oscillator and RC-trim benches were not run again, because no deck of theirs changed.

The table gives the bench totals before and after the changes of section 3.

| Bench | Before (s) | After (s) | Change |
|---|---|---|---|
| model | 854.1 | 819.2 | -4 % |
| preset | 559.3 | 380.8 | -32 % |
| divider | 446.8 | not rerun | unchanged decks |
| pump | 369.3 | 279.4 | -24 % |
| detector | 355.9 | not rerun | unchanged decks |
| osc | 268.1 | not rerun | unchanged deck |
| rctrim | 111.2 | not rerun | unchanged decks |
| all seven | 2964.6 | 2661.3 | -10 % |

## 2. Cause

Three kinds of waste were found.

1. Operating points. The pump bench found the filter resistance at all 16 trim codes in one DC deck of 32 filters, which took 69.9 s. The same 16 resistances from one deck a code took 2.3 s and agreed within 2e-9. The three pumps of the current sweep took 32.2 s in one deck and 25.4 s in three.
2. Windows longer than what they measure. The preset bench gave each settling step 30 ns and the start-up run 40 ns, against steps that settled within 10.2 ns at tt and 13.8 ns at ss_cold, and a start-up of 13.1 and 23.0 ns. The pump's offset and ripple runs went on 1.0 ns past the last instant read, and its restart run 5.8 ns past the reference edge that ends its window.
3. A calibration simulated twice. The model bench ran its own Python sequence at every N and both residual signs only to take the band, trim code and vctrl at which it computes the loop's bandwidth and phase margin, while the logic's own bench calibrated the same plant at the same N and signs. In the CI run of the model at tt the two agreed on band and code at all 18 points and on vctrl within 5e-12 V.

The oscillator, detector, divider and RC-trim decks hold no such waste. Each of them runs at its largest time step through the whole window that its figures are read from: the 80 oscillator points at 2.5 ps for 4.5 ns each, the detector cases and RC-trim comparisons at 5 ps (10 and 20 ps stopped them, design notes on the detector bench's time step and on the RC-trim bench's step), and the divider at 50 steps a clock period with 1 ps or 3 ps at most.

## 3. Fix

The changes below were made. No case, corner, row or printed figure was removed.

| Bench | Change |
|---|---|
| pump | one DC deck a code for the filter resistance and for the pump currents; the filter falls back to the deck of 16 when a single deck fails (design note on the filter's code decks at ss_cold) |
| pump | the offset and ripple runs end 0.1 ns after the last instant read, the restart run 0.4 ns after the reference edge that ends its window |
| preset | the settling run gives each step 20 ns, the start-up run lasts 30 ns; either is repeated at 30 or 40 ns when a step settles later than 2 ns before its window ends or not at all, so a step longer than the 25.6 ns limit still prints its time |
| model | the preset steps as in the preset bench (20 ns first, the logic's wait of 25.6 ns when late), with the direction changing 2 ns ahead of its step |
| model | the loop figures are computed at the logic's calibrated points where the logic's bench is in the tree; the Python sequence runs only without it |

A settled step stays settled: in the tt run every step was within 0.5 of its tolerance 1 ns after its settling time and within 0.23 after 2 ns, and within 0.01 at the end of its window.

Two fixes of figures came with the model change. The preset step ahead of the direction change had half a window (12.8 ns) in the model, against the whole window for the others, and `settle_worst_n` named the Python sequence's slowest N while `settle_ns` came from the logic's (17 against 22 at tt in the CI run). Both now follow the logic's runs and the preset bench.

## 4. Tried and not kept

| Trial | Result |
|---|---|
| preset staircase as 64 DC points instead of a 3 ns transient dwell | every point needed gmin stepping, 131 s for one direction against about 90 s, and the levels moved by up to 8 uV |
| oscillator step 5 ps instead of 2.5 ps | frequency moved by -42 ppm at 2.13 GHz and by -0.28 % at 7.36 GHz, for 45 % less CPU |
| KLU in place of the sparse solver (oscillator deck) | 14.2 s against 11.6 s, same frequencies |
| source stepping for the pump's operating point | 4.3 times faster, but a leg node moved by 11 uV |
| skipping plain Newton (`noopiter`) | a PFD node moved by 16 uV |
| plain Newton at 100 steps instead of 1000 where gmin stepping follows | the same operating point to the last digit at tt, but at ss_cold the unpark deck's gmin stepping then failed |
| detector decision window 0.15 ns instead of 0.2 ns | no saving that the run-to-run spread of CPU could show |

## 5. Figures

The changed runs are compared below at tt, by CPU and by the time points that ngspice reports, which the load does not move.

| Run | Points before | after | CPU before (s) | after (s) |
|---|---|---|---|---|
| pump, filter resistance at 16 codes | DC, 3 points | 16 decks of 3 points | 69.9 | 2.3 |
| pump, currents of 3 codes | DC, 31 points | 3 decks of 31 points | 32.2 | 25.4 |
| pump, 7 offset runs | 10.0 ns each | 9.1 ns each | 87.3 | 79.5 |
| pump, restart run | 10.0 ns | 4.6 ns | 12.9 | 7.3 |
| pump, ripple run | 19.6 ns | 18.7 ns | 73.8 | 67.3 |
| preset, settling run | 49 062 | 33 062 | 324.5 | 177.5 |
| preset, start-up run | 8 013 | 6 013 | 51.4 | 32.5 |
| model, preset steps | 21 518 | 17 038 | 95.9 | 113.9 |
| model, Python sequence and the logic's bench | | | 122 | 85 |

At tt the preset bench printed the same figures before and after, to every printed digit, and so did the model bench but for `settle_worst_n`, which now names the logic's slowest N (21 against 17 before, at the same `settle_ns` of 777.6 ns). The pump bench printed the same figures except three from the pump's DC sweep in the sixth digit (`mismatch_pct` 0.147726 and 0.14772, `icpr_error_pct` -0.933429 and -0.933428, `icp_ratio_error_pct` -1.21965 and -1.21966), which is the DC solver's tolerance on currents of 26 to 58 uA.

At ss_cold and ff_hot the rows of the changed benches stayed met. The pump bench gave `pump_unpark` 1.12 % at ss_cold (321.6 CPU s) and 0.57 % at ff_hot (194.3 s). The preset bench gave `preset_settle` 11.23 and 4.66 ns and `preset_monotonic` 1 at both (425.1 and 441.7 s), with the shorter runs kept: the slowest step settled in 13.8 ns at ss_cold, the start-up in 23.0 ns. The ff_hot pump run and both preset runs were made before plain Newton went back to 1000 steps, so their operating points came from 100 steps of it.

The model bench met its bandwidth, phase margin, settling and calibration rows at ss_cold (5.83 to 6.76 MHz, 58.3 deg, 851.2 ns, no failed calibration, 878.4 CPU s) with the shorter preset run kept (11.24 ns). At ff_hot it gave 5.55 to 5.86 MHz, 58.6 deg, 921.6 ns and no failed calibration (804.8 CPU s), again with the shorter preset run (4.66 ns). The figures at both corners moved from the earlier CI run with the filter's C1 of 102 pF, not with these changes.

The remaining cost sits in runs that hold the largest step they allow over the windows their figures are read from. A third of the seven benches' CPU cannot be saved there without moving printed figures (section 4).
