# Loop filter: open trim switches at 125 C

## 1. Observation

At ff_hot the pump bench trims to code 0, where every one of the fifteen trim legs is open and only the 1.875 kohm leg (1.5 kohm with rscale) carries current. Its resistance, measured with a 10 mV drop of either sign so that the preset switches' leakage cancels, is 1499.8 ohm at vmid but 1486 ohm at 0.2 VDD and 1476 ohm at 0.8 VDD (-1.6 %). At tt and ss_cold the spread over the window is 0.17 % and 0.43 %.

## 2. Cause

The open transmission gates of the trim legs, about 4100 fins of each type in all, conduct in weak inversion at 125 C. Near the ends of the window one half of each gate is only 0.15 V from turning on, and their conductance adds to the fixed leg.

## 3. Status

No change was made. The loop zero moves by at most 1.6 % at the edge of the window, at the fast, hot corner only, and near vmid, where the loop locks, the error is under 0.05 %. Smaller switches would cut the leakage but add series resistance that varies with the corner.
