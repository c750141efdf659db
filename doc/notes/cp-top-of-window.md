# Charge pump: mismatch at 0.55 V on a 0.665 V supply

## 1. Observation

At the crossing of slow process, 125 C and 0.665 V, the up/dn mismatch reached 2.1 % at rc code 7 and 1.2 % at code 0, both at vctrl = 0.55 V. Below 0.53 V it stayed under 0.25 % at every code.

## 2. Cause

At 0.55 V the up legs, their enable switches and the up switch share 0.115 V, so the up current depends steeply on small differences in Vsd between the pump and its replica.

## 3. Fix

The enable switches of the redrawn pump are as wide as their legs, a quarter of the previous drop, and park no longer switches the legs, so the up path is the leg, its enable switch and the up switch. At the same crossing the worst mismatch over 0.15 to 0.55 V is now 0.81 % at rc code 15 and 0.39 % at code 8, and over the control window (0.133 to 0.532 V) it is 0.33 % (pump bench DC sweep, schematic, passives at their drawn value).
