# Charge pump: replica scaled with the trim legs

## 1. Observation

The first replica was a fixed quarter of the 25.6 uA leg, with one enable switch and one steering switch of a quarter size. Its up/dn mismatch was under 1 % at rc code 0 and 3, but at code 7 it reached 3.5 % at ss_cold with vctrl at 0.55 V (DC sweep with up and dn both on, against the down current alone). The limit is 2 % over 0.15 to 0.55 V.

## 2. Cause

At code 7 the main steering switches carry 59 uA through 16 fins, 3.7 uA a fin, while the replica's switch copy carried 6.4 uA through 4 fins, 1.6 uA a fin. Near the top of the range the up legs have little Vsd left, so the different switch drops gave the main and replica PMOS legs different Vsd, and the OTA balanced the wrong pair.

## 3. Fix

The replica now holds a quarter of every leg (16, 3, 6 and 12 fins on each side) with its own enable switches driven by the same enables, so its switch densities equal the main pump's at every code. The worst mismatch over 0.15 to 0.55 V at codes 0, 3 and 7 fell to 0.16 % at tt, 0.33 % at ss_cold and 0.43 % at ff_hot in the same sweep. The cost is 12 devices.

The redrawn pump with the 4-bit geometric trim keeps this rule. Its replica legs are 20, 5, 11 and 3 fins against 80, 20, 45 and 11, each with its own enable switch, and only the down and up halves of each pair need equal fins for the OTA to hold the main legs equal.
