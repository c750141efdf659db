# Model agreement blind to the oscillator gain

## 1. Observation

The `loop` bench compares the settling run's phase error after the PFD release with the linear model of the corner's plant table, started from the same phase step and closing frequency offset. The offset was computed as the bench's fitted Kvco times the move of vctrl from the closing to the end of the run. Synthetic runs were made from the linear model of a loop like ff_hot's (210 ps at closing, -4529 ppm) and tt's (173 ps, +1497 ppm), and compared with the model at a scaled Kvco. The table below gives the row for each scale (linear model only, no simulation).

| Model Kvco scale | 0.5 | 0.7 | 1.0 | 1.3 | 2.0 |
|---|---|---|---|---|---|
| ff_hot, offset from the model's Kvco (%) | 18.7 | 9.4 | 0.1 | 6.7 | 16.5 |
| ff_hot, offset from the run's first period (%) | 80.5 | 37.4 | 1.9 | 26.9 | 61.8 |
| tt, offset from the model's Kvco (%) | 41.7 | 22.3 | 0.1 | 17.1 | 46.0 |
| tt, offset from the run's first period (%) | 40.1 | 19.8 | 1.7 | 13.0 | 33.7 |

The rows with the offset from the model's Kvco are computed on runs made without the sampling delay, as the model then was. The rows with the offset from the run are computed on runs with the delay, against the model with the delay.

## 2. Cause

The offset grew with the model's Kvco, so a model with twice the gain also started from twice the offset. At ff_hot the excursion is set mostly by the offset, and the larger pull of the faster loop nearly cancelled the larger offset that it was given.

The model's phase-step response also left out the half-period sampling delay, which `loopgain.margins` carries in the frequency domain. At ff_hot the delay moves the step response by 2.8 % of the step (5.8 ps of 210 ps).

## 3. Fix

The closing offset is read from the run's own first divided period, as the change of phase error between the first two feedback edges over one reference period (`lockmeasure.closing_offset`). It is positive when the oscillator is fast. The first two pairs must be one reference period apart within 1 %, and a missing or unpaired edge fails the measurement. The model's Kvco no longer enters the offset, so a wrong gain shows as a wrong excursion.

The loop's own correction inside the first period is read as offset. In the linear model this reads -4423 ppm for -4529 ppm at ff_hot and +1593 ppm for +1497 ppm at tt, and leaves 1.7 to 1.9 % in the row at the right gain. The PFD delivers its charge as a pulse at the first pair, while the model averages it over the period, so the transistor pump's first period holds more of the correction than the model's (design note on the model agreement from the first divided period).

The delay is placed in `loopgain.phase_step` and `loopgain.phase_ramp` as a second-order Pade term in tau = 1/(2 f_ref). This keeps each response a rational lti, and near the loop's bandwidth (about 5 MHz, tau = 1.6 ns) the term is far more accurate than the comparison needs. Against a feedback delay line stepped at tau/256, the step response of the ff_hot loop differs by 4.4e-5 of the step and the ramp response by 4.6e-5 of its peak. `loopgain.margins` is unchanged.

A Kvco 30 % off still reads under the limit of 20 % at tt (19.8 and 13.0 %), so the row catches a factor of two at every corner, but not 30 % at every corner.
