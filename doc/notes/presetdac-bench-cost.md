# Preset DAC bench: CPU time

## 1. Observation

At tt the preset bench took 11.2 CPU minutes on the schematics (`signoff sim signoff/stravik.toml preset --corner tt`, one ngspice process at a time). The table gives each run.

| Run | Simulated | Time points | CPU |
|---|---|---|---|
| staircase, down | 207 ns | 41 816 | 70 s |
| staircase, up | 207 ns | 41 816 | 64 s |
| settling into the filter | 325 ns | 65 062 | 455 s |
| start-up of an empty filter | 60 ns | 12 013 | 85 s |

Every run keeps the 5 ps largest step that the code edges need (design note on the code-edge time step), and 99.8 % of the settling run's points sit at that step, so each run costs in proportion to its length. With the filter in the deck a point costs about four times as much as on the staircase.

## 2. Cause

The settling run gave each of its eight steps 40 ns. At tt every step was within 0.01 mV of its final value 20 ns after it, against half an LSB of 1.1 and 1.7 mV. The change of `dir` at code 0 came half a window ahead of the first step its way and moved `vpre`, C1 and `vctrl` by under 1 uV, so it needs no time of its own. The start-up run lasted 60 ns for a start-up of 14.7 ns at tt.

The staircase's 3 ns dwell is needed: 2.5 ns after a code edge `vpre` still rang by up to 44 uV (2 % of an LSB), against a few uV at the 2.88 ns at which the level is read.

## 3. Fix

Each settling step now has 30 ns and the `dir` change comes 2 ns ahead of its step, so every step, the one before a direction change included, has at least 28 ns. A step that takes longer than the 25.6 ns limit therefore still prints its time. The start-up run lasts 40 ns, against 25.3 ns of start-up at ss_cold in the shortened bench. The staircases are unchanged.

At tt the shortened bench printed the same figures as before to every printed digit, and at ss_cold and ff_hot `preset_settle` and `preset_monotonic` were met (12.57 and 5.48 ns). The table compares the runs at tt. The staircases did not change, and their CPU time rose with the load of other jobs on the machine, which gives the spread of these figures.

| Run | Time points before | after | CPU before | after |
|---|---|---|---|---|
| staircase, down | 41 816 | 41 816 | 70 s | 98 s |
| staircase, up | 41 816 | 41 816 | 64 s | 86 s |
| settling into the filter | 65 062 | 49 062 | 455 s | 319 s |
| start-up of an empty filter | 12 013 | 8 013 | 85 s | 51 s |

The whole bench took 9.2 CPU minutes at tt, 9.3 at ss_cold and 8.9 at ff_hot (`signoff sim` of the preset bench on the schematics, one ngspice process at a time). Scaled by time points from the first run, it takes 8.9 minutes at tt. The 5 ps largest step over 699 ns of runs sets that floor.
