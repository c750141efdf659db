# Loop start from the model's fine preset code

## 1. Observation

The loop bench starts parked from the codes that the model's calibration finds on the corner's plant table (N = 24, no offset residual). The model chose fine codes 20, 21 and 1 at tt, ss_cold and ff_hot, downward, and expects the preset at 0.2833, 0.2660 and 0.3640 V. The drawn preset DAC (0.2 VDD below `vmid` in 63 steps) puts the same codes at 0.3056, 0.2882 and 0.3652 V by its span, while the oscillator fit locks at 0.2858, 0.2676 and 0.3612 V. In the settling runs vctrl stood at 0.3052 V at the release and ended at 0.2888 V at tt, a closing frequency offset of +3.07 %, and at 0.3624 and 0.3633 V at ff_hot (-0.13 %). The ss_cold settling run has not been run with these codes.

## 2. Cause

The plant tables hold the preset DAC's downward step as a first-cut value, `dac_step_down_v` = 0.3 VDD / 63 (listed as not measured), while the drawn DAC spans 0.2 VDD below `vmid` in 63 steps. A fine search on the model's step stops about ten codes short of the code that the transistor DAC needs. With the DAC's own step (0.2 VDD / 63) the model's sequence chooses codes 30, 32 and 2, which put the preset within 2.7 mV of the fitted lock point at every corner (model only, same plant tables).

## 3. Fix

The bench keeps the model's codes and prints them, because the loop rows judge the start that the model's calibration gives. The plant tables need the DAC step measured by the preset bench at each corner. Until then the settling run at tt closes with a frequency offset of +3.07 % instead of the 0.3 % that the fine preset is budgeted for.
