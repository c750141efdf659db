# Current reference: vb from the supply divider

## 1. Observation

With vb taken from the supply divider (0.69 vdd), the oscillator testbench measured a Kvco at 7.5 GHz of 17.2 GHz/V at ss_cold, 12.9 GHz/V at tt and 8.9 GHz/V at ff_hot, a spread of about ±33 % around tt. At a fixed band with vctrl at vmid the ring also ran 2.4 times faster at ff_hot than at ss_cold, which forced a band span of more than five and band steps up to 23 % of frequency.

## 2. Cause

The ring's relative frequency gain goes roughly as 1 / (vreg - Vt). A divider makes vb follow vdd, so vreg at vmid was 0.46 V at ss_cold, where the NMOS threshold is highest, and 0.51 V at ff_hot, where it is lowest. Both the gain and the speed spread were widened by this.

## 3. Fix

vb is now a sixth 10 uA mirror output into 16.5 kohm and a 2-fin diode-connected NMOS, so vb = Vgs + I R. The Vgs term follows the threshold, and the I R term follows vdd / R of the reference. The divider tap at 0.69 vdd (vset) still sets the reference current. The table below compares vb at the three corners, from a testbench of the reference alone with diode loads.

| Corner | vb from divider | vb from diode leg |
|---|---|---|
| ss_cold | 0.459 V | 0.486 V |
| tt | 0.483 V | 0.481 V |
| ff_hot | 0.507 V | 0.475 V |

With this vb and the band capacitors rebalanced (320 fF fixed, 105 fF unit), the oscillator testbench gives the Kvco and end-band figures in the corner spread note.
