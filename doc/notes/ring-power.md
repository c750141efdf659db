# Ring: power at 7.5 GHz

## 1. Observation

With 600-fin inverters the ring drew 2.36 mW from vreg at 7.5 GHz at tt (band 3, vctrl near vmid), against the 4 mW assumed for its share of the jitter budget.

## 2. Cause

The ring's supply current is set by its drive strength and vreg, not by its load: at a given vreg the current hardly changes from band 0 to band 15, because a larger load lowers the frequency in proportion. Power at a given frequency therefore follows the inverter width.

## 3. Fix

The inverters, the fixed and unit capacitors and the band switches were all scaled by 5/3 (1000 fins, 258 fF, 125 fF, 250 fins per unit), and so were the regulator's pass device (3300 fins), OTA (165 uA tail) and decap (1.67 nF). Frequencies and the regulator's response were unchanged, and the ring drew 3.94 mW at 7.5 GHz at tt, with up to 20 mA through the regulator at ff_hot at the top of the window. The capacitors were rebalanced afterwards (320 fF fixed, 105 fF unit, 210 fins per unit) when vb was changed, and the ring then drew 3.89 mW at 7.5 GHz at tt.
