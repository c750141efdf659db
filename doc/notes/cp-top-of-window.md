# Charge pump: mismatch at 0.55 V on a 0.665 V supply

## 1. Observation

At the crossing of slow process, 125 C and 0.665 V, the up/dn mismatch reached 2.1 % at rc code 7 and 1.2 % at code 0, both at vctrl = 0.55 V. Below 0.53 V it stayed under 0.25 % at every code.

## 2. Cause

At 0.55 V the up legs, their enable switches and the up switch share 0.115 V, so the up current depends steeply on small differences in Vsd between the pump and its replica.

## 3. Status

Listed, not mended. The control window is 0.2 to 0.8 VDD, which is 0.133 to 0.532 V on a 0.665 V supply, and inside it the mismatch meets 2 %. The sweep keeps the fixed range 0.15 to 0.55 V so that the figure is comparable at every corner.
