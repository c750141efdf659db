# Logic: monitor reading with the wrong sign after a coincidence

## 1. Observation

With the model's plant, the monitor read a +3 % drift as fast at +theta and never slow at -theta, and a -0.5 % drift raised a fast alarm. The -3 % and +0.5 % cases were right.

## 2. Cause

A monitor step restarts only the divide-by-2 flops, on the edge that samples a coincidence, while the divider keeps running. A feedback edge sits within about 100 ps of that reference edge. When it lags the edge, the released feedback flop takes it as its first edge and pairs it with the next reference edge, one period later, so the reading is off by a whole period. A slow drift enters the coincidence from the lagging side, which is why only one sign of drift failed at each size.

## 3. Fix

In a monitor step `det_rst` and `det_en` are released on the falling edge after the restart edge, half a period from the reference and feedback edges, so the first edges that both flops see belong to the same pair. The plant releases the detector at the start of the period in every mode, so it still pairs the lagging edge, and the four failing monitor cases (one per corner of each failing sign) stay failed with it. A copy of the plant that releases the detector half a period later in mode 1 passes every monitor case at the three corners.
