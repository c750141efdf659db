# Preset DAC: C1 settling at ss_cold

## 1. Observation

With an 800-fin preset switch and a 70 uA OTA tail, the full-span step (code 0 to 31) took 24.4 ns to bring C1 within 1 mV at ss_cold, against 20 ns needed. The same step took 14.7 ns at tt.

## 2. Cause

At ss_cold C1 is 160 pF. Scaled from a DC run of a 10-fin gate, the 800-fin switch is about 10 ohm in mid-rail at tt and up to 18 ohm at ss_cold. The tail of the settling had a time constant of 5 ns, about 31 ohm in total, half of it in the switch. The output stage also slewed on the first nanoseconds, because its gate drive was limited by the OTA current.

## 3. Fix

The preset switch was raised to 1200 fins and the OTA tail to 100 uA (140-fin pair). The pump bench now reports 14.9 ns at ss_cold, 9.8 ns at tt and 7.8 ns at ff_hot for the full-span step. The buffer draws 0.50 mW at tt and about 1 mW at ff_hot, since it has no power-down input.
