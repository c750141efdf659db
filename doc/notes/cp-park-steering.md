# Charge pump: parking by steering

## 1. Observation

The first pump parked by opening the enable switch of every leg, in the main pump and in its replica. The pump bench was run with that pump from its parked operating point at tt, rc code 3, with the PFD and filter in the deck and park, PFD reset and preset released together midway between reference edges. Averaged over each reference period after the release, the up leg carried 0.2 uA against 41.5 uA in the down legs in the first period and was still 19.6 % short 13 ns later.

## 2. Cause

With every leg open the replica node has no current, so the replica OTA has no feedback and its output rails. After unpark it slews back through its 2 pF compensation capacitor at a few mV/ns.

## 3. Fix

Every leg now conducts at all times. Park acts only on the steering drive: `gu = NAND(up, parkb)`, `gub = NOR(upb, park)`, `gd = NOR(dnb, park)` and `gdb = NAND(dn, parkb)` drive the output and dump switches, so a parked pump sends both legs into the replica node and the OTA keeps regulating. Parked at tt, the up and down legs differ by 0.003 %. In the same run they differ by 1.18 % from 10 ns after unpark (first period 1.03 %), against a limit of 2 %. The figures at every corner are in the pump bench's `unpark_mismatch_pct`.
