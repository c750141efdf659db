# Loop filter: preset switch leakage at fast, hot, low supply

## 1. Observation

With cal_en low, vpre at vmid and the pump idle, the current into vctrl was swept over 0.15 to 0.55 V. At ff_hot (0.735 V) it stayed under 68 nA. At the crossing of fast process, 125 C and 0.665 V it reached 73 nA at 0.50 V and 312 nA at 0.55 V, and at slow process, 125 C and 0.665 V it reached 46 nA and 197 nA. Near vmid it was under 2 nA in all three.

## 2. Cause

The 1240-fin PMOS half of the preset switches has its gate at vdd. At 0.665 V supply and 0.55 V on the filter side its gate is only 0.115 V beyond the channel, which at 125 C on the fast models leaves a large subthreshold current. The filter side then sits 0.22 V away from vpre.

## 3. Status

No change was made. In lock vctrl stays within a band step of the preset, so the leaking voltage is small, and 0.55 V is above the control window at 0.665 V (0.8 VDD is 0.532 V). At 73 nA the charge per reference period is 0.23 fC, a 50 uV step on C2, against a ripple budget of 0.6 mV. If the loop must hold vctrl far from vpre at high temperature, the buffer should follow vctrl while cal_en is low, so that the open switch sees no voltage.
