# RC trim: ramp current of two mirror stages

## 1. Observation

The first ramp current had the coarse bits (rc2, rc3) in the NMOS stage that feeds the pr diode, so the diode current changed by 1.96 to 1 with the code, and the fine bits (rc0, rc1) in the PMOS stage onto v. In a code sweep at tt with the RC-trim testbench, the ramp rose by only 4.4 % from code 7 to code 8, where the fin products give 5.75 %. Changing the diode from 33 to 71 fins (and the fine legs from 16, 1, 2 to 33, 2, 4 fins) lowered the ramp by 1.1 %, where the fin ratio gives 4.1 %.

## 2. Cause

The PMOS stage runs in moderate inversion, and its outputs sit at a drain voltage of 0.35 to 0.7 V while the diode sits at its own gate voltage. Its ratio then depends on the current density in the diode, so a stage whose diode current follows the code does not multiply by its fin ratio.

## 3. Fix

The fine bits set the diode current (16 to 19 units from ib, a change of 19 %) and the coarse bits switch the output legs (28, 35, 44 and 55 fins over a 63-fin diode), so the large ratios are taken at one density. In the RC-trim testbench at tt the ramp at the strobe now rises by 5.6 % from code 8 to code 9 and by 5.2 % from code 9 to code 10, where it ends near vmid. The mirror gain, ramp slope times C1 over ib at code 8, was 1.954 (tt), 1.944 (ss_cold) and 1.937 (ff_hot).
