# Preset DAC: MSB step lost in its switch

## 1. Observation

With 2-fin NMOS switches in every bit, the DC transfer at tt had a step of 0.38 mV from code 15 to 16 and 2.9 mV from 7 to 8, against 3.4 mV elsewhere, a DNL of 0.88 LSB.

## 2. Cause

The switch gate is at vdd and its source near vmid, so it has only about 0.35 V of gate drive. The 16-fin MSB source pushed 8 uA through 2 fins, which raised the source's drain until the PMOS left saturation and lost current.

## 3. Fix

Each switch now has as many fins as its source (2 at least), so every switch carries 0.5 uA a fin or less. The DNL measured 0.004 LSB at tt in the same bench.
