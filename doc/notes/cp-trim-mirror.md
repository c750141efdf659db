# Charge pump: geometric trim through two mirrors

## 1. Observation

The first cut of the 4-bit geometric trim scaled the bias in two cascaded mirrors, the fine step (rc0, rc1) in an NMOS mirror and the coarse step (rc2, rc3) in a PMOS mirror, into one fixed pair of legs. In a DC run at tt with the reference block as the bias, the up current over the 16 codes fell progressively short of `1.0575**code` times its code 0 value, by 2.6 % at code 3 and 6.6 % at code 15, and code 0 gave 40.3 uA where 27.4 uA was intended.

## 2. Cause

At `l = 20n` the drain current rises steeply with Vds. Each mirror output drove the next diode, whose voltage rises with the current, so the outputs lost Vds as the code rose.

## 3. Fix

The pump now has one mirror. The fine step removes fins from the bias diode (38, 36, 34 and 32 fins), whose Vds is its own Vgs, and the coarse step adds legs at the output (80 fins, plus 20 with rc2, 45 with rc3 and 11 with both), each with an enable switch as wide as the leg, so that every leg sees the same Vds at every code. The up current at vmid then follows `1.0575**code` within -1.6 % over the 16 codes at tt (code 8: 39.65 uA). The residue is the steering switch drop, which grows with the total current.
