# Regulator: decap, bandwidth and slewing

## 1. Observation

The small-signal response from vctrl to vreg was simulated with the ring replaced by a resistor. The table below gives the -3 dB bandwidth and the peak above the low-frequency gain for the decap values tried.

| Decap | R1 | Load | Corner | -3 dB bandwidth | Peaking |
|---|---|---|---|---|---|
| 2 nF | 9 kohm | 140 ohm | tt | 112 MHz | 0.2 dB |
| 200 pF | 9 kohm | 140 ohm | tt | 447 MHz | 7.1 dB |
| 1 nF | 9 kohm | 95 ohm | tt | 200 MHz | 2.4 dB |
| 1 nF | 6 kohm | 150 ohm | ss_cold | 178 MHz | 2.1 dB |
| 1 nF | 6 kohm | 95 ohm | tt | 200 MHz | 2.4 dB |
| 1 nF | 6 kohm | 50 ohm | ff_hot | 224 MHz | 1.7 dB |

In a transient with the ring running, a 35 mV step on vctrl drove the pass gate to its lower limit and vreg took about 6 ns to settle, far longer than the small-signal bandwidth suggests.

## 2. Cause

The pass device (2000 fins) loads the OTA output with several hundred femtofarads, and the OTA has 100 uA of tail current, so a step of more than a few millivolts on vfb slews the pass gate. The second pole sits on that node, which is why a small decap peaks.

## 3. Choice

The decap was set at 1 nF (scaled by cscale), which keeps the peaking near 2 dB at every corner and the bandwidth near 200 MHz. When the ring was widened by 5/3 for power, the pass device (3300 fins), the OTA tail (165 uA) and the decap (1.67 nF) were scaled with it. With the load resistances scaled too (90, 57 and 30 ohm), the bandwidths and peaking came out as in the last three rows. In lock the pump moves vctrl by about 0.03 mV per reference cycle (40 uA for 100 ps into 133 pF), so the slewing only matters at start-up and in the testbench, where every point starts from its own operating point.
