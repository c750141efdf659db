# Current reference: start-up time

## 1. Observation

With 1 pF from vdd to pbias, the reference started by itself from a 1 ns supply ramp, but its outputs reached their final current only after 22 ns at tt and 42 ns at ss_cold.

## 2. Cause

At power-up pbias sits at vdd and the OTA's output side pulls it down with a current of about 16 uA, set by its resistor tail. The 1 pF slowed that slew to about 16 mV/ns.

## 3. Fix

The capacitor is now 0.25 pF. From a 1 ns supply ramp the outputs settle within 1 % in 6.2 ns at tt, 11.0 ns at ss_cold and 3.5 ns at ff_hot, and the start-up transient shows no overshoot at any of the three corners. The OTA has a resistor tail and vb comes from the divider, so there is no zero-current state to escape and no start-up circuit is needed.
