# Oscillator: corner spread and band span

## 1. Observation

The first band plan (600-fin inverters, 300 fF fixed and 39 fF unit capacitors per node, regulator gain 0.55) met the range rows over the control window at every corner. With vctrl at vmid, however, band 0 ran at only 5.34 GHz at ss_cold, and band 15 at 6.46 GHz at ff_hot. The band search decides at vmid, so 7.5 GHz at ss_cold and 5.0 GHz at ff_hot had no band there. The Kvco measured at 7.5 GHz was 18 GHz/V at tt.

## 2. Cause

At a fixed band and vctrl = vmid the ring ran 2.7 times faster at ff_hot than at ss_cold. Device speed, vreg following vdd through the vb divider, and the 20 % spread of the ideal capacitors all add up. A band span of 2.4 could not hold both ends at vmid.

## 3. Fix

Three changes were made in turn. The regulator gain was lowered to 0.37 (R1 6 kohm), which set Kvco near 12.9 GHz/V at tt. The band span was widened, which put both end bands in place at vmid but made steps of up to 23 % of frequency. Finally vb was taken from a threshold-following leg (see the note on vb), which cut the ff_hot to ss_cold speed ratio at vmid from 2.4 to 2.0 for band 0 (3.1 to 2.4 for band 15) and allowed a narrower span (320 fF fixed, 105 fF unit, 1000-fin inverters). The table below gives the final figures of the oscillator testbench.

| Corner | Band 0 at vmid | Band 15 at vmid | Band and vctrl for 7.5 GHz | Kvco there | Largest step in 5.0 to 7.5 GHz |
|---|---|---|---|---|---|
| ss_cold | 8.51 GHz | 1.92 GHz | 1, 0.374 V | 12.4 GHz/V | 17.9 % (123 mV) |
| tt | 11.76 GHz | 2.86 GHz | 3, 0.361 V | 12.8 GHz/V | 14.4 % (100 mV) |
| ff_hot | 16.77 GHz | 4.57 GHz | 7, 0.361 V | 9.6 GHz/V | 8.8 % (72 mV) |

The step is the frequency drop from one band to the next at vmid, and in brackets the vctrl change that the slower band needs to make it up.

## 4. Consequences

The fine preset must span the largest step below vmid, 123 mV at ss_cold. Band 0 at ff_hot reaches 21 GHz at the top of the window, so the prescaler must count correctly at every band that the search can visit at that corner.
