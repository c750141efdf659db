# Current reference: mirror error from drain voltage

## 1. Observation

With 48.3 kohm under the divider tap (0.483 V at tt), the reference device carried 10.0 uA but each 4-fin output delivered 11.0 uA into a 2-fin diode load.

## 2. Cause

The reference PMOS has about 0.22 V across it, while an output that feeds a diode-connected NMOS has about 0.37 V. The short-channel output conductance turns that difference into a 10 % gain error.

## 3. Fix

The reference resistor is 53 kohm, so the outputs deliver 10.06 uA at tt. Over the corners they deliver 7.7 uA at ss_cold and 13.7 uA at ff_hot. This is the spread of a resistor-defined current, because the tap follows vdd and the resistor spreads 20 %, and every consumer receives it.
