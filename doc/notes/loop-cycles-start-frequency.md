# Ten-cycle run: start frequency off the lock point

## 1. Observation

The ten transistor cycles at tt started with the filter at 285.9 mV, the vctrl that the oscillator bench gives for 7.5 GHz in band 2. The first aligned pair was 170 ps late (100 ps aimed at) and the last 249 ps late, so the phase error grew by about 8 ps a cycle while the pump corrected. The count was right in every period, C1 rose by 0.63 mV, and the spur read from these cycles was -46.1 dBc. The settling run at the same corner settled at 288.8 mV.

## 2. Cause

The ring in the whole core runs about 0.25 % slower than in the oscillator bench at the same vctrl, which loads the level restore with 3 fF, against the prescaler and the output buffer in the core. In the settling run the behavioural ring is fitted to that bench, so its vctrl is no closer.

## 3. Fix

None yet. The count and the sign of the correction, which the two-run form asks of these cycles, are read correctly from a start 0.25 % off. The spur and the power of these cycles include that correction, so the spur reads high against a settled loop. The oscillator bench should load ck with the prescaler's input and the output buffer, or the ten-cycle run should start from a vctrl corrected by the first cycles' period, which costs a second run.

The offset was later traced to the oscillator bench, which reads its tuning while the regulator is still settling under the ring's load, and the ten cycles now start at the lock point of that bench with the regulator settled (design note on the loop decks' start from the operating point).
