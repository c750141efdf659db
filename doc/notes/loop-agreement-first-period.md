# Model agreement from the first divided period

## 1. Observation

With the closing offset read from the run's first divided period and the sampling delay in the model's step and ramp responses, the `loop` bench at ff_hot (`signoff sim signoff/stravik.toml loop --corner ff_hot`, schematic, settling run) locked and settled 305.5 ns after the release, but `agree_pct` read 22.0 % against the limit of 20. The run closed at 210.0 ps of phase error and read a closing offset of -3163 ppm. The same run, compared with the model in the bench's earlier form (offset from the fitted Kvco and the move of vctrl, -4529 ppm, and no delay), gives 2.8 %.

## 2. Cause

The first divided period is not free-running. The first PFD pulse (210 ps wide) comes at the first pair, and the charge lands on C2, so vctrl rises 1.3 mV and the regulator follows within that period. The behavioural ring's own fitted curve, read at the run's vreg, gives the frequency offsets below (computed from the run's saved waveform, no new simulation).

| Instant or span | Ring offset from vreg (ppm) | Read from the feedback edges (ppm) |
|---|---|---|
| PFD release | -4381 | |
| First divided period, mean | -3121 | -3163 |
| Second divided period, mean | -1504 | -1523 |

The edges read the ring correctly, but the first period already holds the loop's first correction, about 1260 ppm. In the linear model with the delay the same correction is about 100 ppm, because the model spreads the pump's charge over the period and delays it by half a period. The model is therefore started 1220 ppm too fast, and its excursion falls short of the run's (86 ps against 132 ps, 80 ns after the release).

The same saved run was compared with the model for other offsets and delays (no new simulation). The table below lists the figure.

| Model start | No delay (%) | Half-period delay (%) |
|---|---|---|
| Offset of the first divided period, -3163 ppm | 21.5 | 22.0 |
| Ring offset at the release, -4381 ppm | 3.1 | 5.4 |
| Fitted Kvco times the move of vctrl, -4529 ppm | 2.8 | 6.5 |

At either offset near the ring's own, the model without the delay is the closer one. The pump delivers its charge as a pulse at each pair rather than holding it over the period, so this run does not show the half-period delay as a systematic term of the step response.

## 3. Fix

None in the bench, and the row is reported as it is. A closing offset free of the first correction needs a divided period that runs before the first PFD pulse. The logic's closing releases the divider half a reference period before the PFD, so the first feedback edge is already the first pair. Releasing the divider at least one whole reference period ahead of the PFD would give that free period at the cost of one reference period of settling. The choice between the delayed and the undelayed step response should be made again once the offset is taken from a free period.
