# PFD: reset pulse over the corners

## 1. Observation

With 2-fin PMOS in both places of the NOR that detects both set nodes, the up and dn pulses at zero phase offset, loaded by the charge pump, were 33 to 34 ps at tt and 30 to 32 ps at ff_hot, on the lower edge of the 30 to 50 ps window. With 1 fin in both places they were 35 to 37 ps at ff_hot, but 52.6 ps at the crossing of slow process, 125 C and 0.665 V.

## 2. Cause

The reset loop is six gates long with no added delay stage, so its length follows the gate delay, which spreads by about 1.5 times from ff_hot to the slow, hot crossing. The window allows 1.67 times.

## 3. Fix

The lower PMOS of the stacked NOR pull-up has 1 fin and the upper one 2 fins, which slows only the rising edge that starts the reset. The bench reports 35.9 ps at tt, 40.9 ps at ss_cold, 32.7 ps at ff_hot and 48.5 ps at the slow, hot crossing.
