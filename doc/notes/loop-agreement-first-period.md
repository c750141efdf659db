# Model agreement from the first divided period

## 1. Observation

With the closing offset read from the run's first divided period and the sampling delay in the model's step and ramp responses, the `loop` bench locked at every corner, but `agree_pct` missed the limit of 20 % at tt and ff_hot and met it at ss_cold by 2.2 points (`signoff sim signoff/stravik.toml loop --corner C`, schematic, settling run). The figures are listed in the table below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled after the release (ns) | 423.9 | 395.2 | 305.5 |
| Phase error at closing (ps) | 173.3 | 180.3 | 210.0 |
| Closing offset, first divided period (ppm) | +2727 | +2543 | -3163 |
| `agree_pct` (%) | 20.9 | 17.8 | 22.0 |
| `agree_pct` of the bench's earlier form on the same run (%) | 5.9 | 8.4 | 2.8 |

The earlier form took the offset as the fitted Kvco times the move of vctrl from the closing to the end of the run (+1509, +1470 and -4529 ppm) and had no delay in the model.

## 2. Cause

The first divided period is not free-running. The first PFD pulse comes at the first pair, and its charge lands on C2, so vctrl rises within that period (1.3 mV at ff_hot) and the regulator follows. The behavioural ring's own fitted curve, read at the run's vreg, gives the frequency offsets below (computed from the runs' saved waveforms, no new simulation).

| Instant or span | tt, ring | tt, edges | ss_cold, ring | ss_cold, edges | ff_hot, ring | ff_hot, edges |
|---|---|---|---|---|---|---|
| PFD release (ppm) | +1816 | | +1631 | | -4381 | |
| First divided period, mean (ppm) | +2767 | +2727 | +2586 | +2543 | -3121 | -3163 |
| Second divided period, mean (ppm) | +4244 | +4211 | +4168 | +4129 | -1504 | -1523 |

The edges read the ring correctly, but the first period already holds the loop's first correction, about 950 ppm at tt and ss_cold and 1260 ppm at ff_hot. In the linear model with the delay the same correction is about 100 ppm, because the model spreads the pump's charge over the period and delays it by half a period. The model is therefore started about 910 ppm (tt and ss_cold) and 1220 ppm (ff_hot) off in the direction of the correction, and its excursion misses the run's (at ff_hot 86 ps against 132 ps, 80 ns after the release).

The same saved runs were compared with the model for other offsets and delays (no new simulation). The table below lists the figure.

| Model start | tt, no delay | tt, delay | ss_cold, no delay | ss_cold, delay | ff_hot, no delay | ff_hot, delay |
|---|---|---|---|---|---|---|
| Offset of the first divided period (%) | 18.6 | 20.9 | 16.0 | 17.8 | 21.5 | 22.0 |
| Ring offset at the release (%) | 3.5 | 5.3 | 5.9 | 7.7 | 3.1 | 5.4 |
| Fitted Kvco times the move of vctrl (%) | 5.9 | 8.1 | 8.4 | 9.6 | 2.8 | 6.5 |

At every offset the model without the delay is the closer one, by 0.5 to 3.7 points. The pump delivers its charge as a pulse at each pair rather than holding it over the period, so these runs do not show the half-period delay as a systematic term of the step response. With the bench's first-period offset, the model's Kvco halved and doubled reads 66.4 and 40.0 % at tt, 65.4 and 35.8 % at ss_cold, and 41.1 and 70.0 % at ff_hot.

## 3. Fix

None in the bench, and the row is reported as it is. A closing offset free of the first correction needs a divided period that runs before the first PFD pulse. The logic's closing releases the divider half a reference period before the PFD, so the first feedback edge is already the first pair. Releasing the divider at least one whole reference period ahead of the PFD would give that free period at the cost of one reference period of settling. The choice between the delayed and the undelayed step response should be made again once the offset is taken from a free period.
