# Model agreement with a frequency offset at the release

## 1. Observation

The settling run at tt settled (782 ns after the PFD release, 9.3 ppm), but `agree_pct` read 132.7 %. Its phase error started at +85 ps and swung to -936 ps at about 70 ns before it settled at +2.6 ps. The linear model of the plant table with the fitted Kvco, started from the same phase step and the same closing frequency offset (+3.07 %), swung to -861 ps. The largest difference between the two was 109 ps.

## 2. Cause

`agree_pct` divides the largest difference by the phase step (82 ps). The fine code that the model's calibration chose starts the loop about 20 mV above lock (design note on the loop start from the model's fine preset code), so the response is set by the frequency offset, and its excursion is eleven times the phase step. The same difference is 11.6 % of the excursion.

## 3. Fix

At ff_hot, where the loop closed 0.9 mV below its final vctrl (closing offset -0.13 %), the same measure read 2.65 %.

None in the bench. The measure is kept as the specification states it, a share of the phase step. The response returns to a phase step once the plant tables hold the preset DAC's measured downward step, so that the fine preset starts the loop near lock.
