# PFD: reset pulse at ff_hot

## 1. Observation

With 2-fin PMOS in the NOR that detects both set nodes, the up and dn pulses at zero phase offset, loaded by the charge pump, were 33 to 34 ps at tt and 30 to 32 ps at ff_hot, on the lower edge of the 30 to 50 ps window.

## 2. Cause

The reset loop is only six gates long, and every gate is fast at ff_hot.

## 3. Fix

The stacked PMOS of that NOR went to 1 fin each, which slows only the rising edge that starts the reset. The pulses are now 38 to 39 ps at tt, 43 to 44 ps at ss_cold and 35 to 37 ps at ff_hot, with no added delay stage.
