# Ring: band switch resistance

## 1. Observation

The first band switches had 8 fins for an 18 fF unit capacitor. With an ideal 0.60 V supply at tt, turning on band 8 (144 fF per node) lowered the frequency by only 13 %, against 34 % at 0.40 V. The capacitors acted weakly at the fast end, where they matter most.

## 2. Cause

An LVT NMOS with its gate at vdd measured 5.4 kohm per fin at 50 mV. With 8 fins per unit, Ron times Cu was 12 ps, comparable to the stage delay at 13 GHz, so the switched capacitor was partly isolated from the ring node.

## 3. Fix

The switch now has 210 fins per 105 fF unit, binary weighted with its capacitor, so Ron times Cu is 2.7 ps in every bit. The off-state capacitance measured 0.011 fF per fin, which adds about 35 fF per node for all switches together. It is part of the fixed load and was counted when the fixed capacitor was chosen.
