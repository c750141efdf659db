# Regulator: control input range

## 1. Observation

The plan maps vctrl to vreg as vb + 0.6 (vctrl - vmid) with a single-stage OTA and only gates on vctrl. At ss_cold the control window is 0.133 to 0.532 V on a 0.665 V supply, and the LVT threshold is near 0.3 V there. A PMOS pair on vctrl turns off above about 0.4 V, and an NMOS pair turns off below about 0.3 V. With vmid at 0.33 V either pair has less than 80 mV left for its tail source. No single differential pair covers the window.

## 2. Fix

The regulator splits the function in two. A 5-transistor OTA with its NMOS pair at vb (0.475 to 0.486 V over the corners) holds the feedback node vfb at vb through the PMOS pass device. A complementary transconductor draws a current from vfb that rises with vctrl: an NMOS with a 20 kohm source resistor to vss and a PMOS with a 20 kohm source resistor to vdd, both gated by vctrl. The current flows through R1 (6 kohm) from vreg, so vreg = vb + R1 I(vctrl). Near vdd/2 both halves conduct and the cell balances without a reference, so vmid is not used. The gain measured at vmid is 0.38 at tt, 0.37 at ss_cold and 0.36 at ff_hot.

## 3. Limits

The PMOS half sees only vdd - vb less its resistor drop, so it enters triode in the lower third of the window and vreg flattens there. The upper part stays close to linear. Because the band table covers 5.0 to 7.5 GHz at vctrl = vmid at every corner, the flattening costs range only at the window's low end.
