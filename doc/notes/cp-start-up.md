# Charge pump: start-up of the replica loop from zero

## 1. Observation

A start-up deck of the current reference, the PFD held in reset, the pump, the filter, the preset DAC and the regulator (70 ohm in place of the ring) was run on the schematic from zero with `uic`, with only vdd, vctrl and the top of C1 given initial values (vctrl at the locked value of each corner). The replica node came within 2 mV of vctrl only after 96.2 ns at tt, 141.9 ns at ss_cold and 62.2 ns at ff_hot. The up-leg gate bias (vbp) reached 2 mV of its final value after 96.2, 121.2 and 57.2 ns. Every loop deck waits for this before it releases the divider, with the transistor ring running.

## 2. Cause

With vbp at 0 V the up legs are fully on and drive the replica node to the upper rail within a few nanoseconds. The OTA then saturates and charges its 2 pF compensation capacitor from its two 4 uA tails, about 4 mV/ns, over a swing of 0.4 to 0.58 V. Once vbp arrives, the replica node must still fall back by about 0.35 V, and the comp node approaches its level with the time constant of RZ and CC.

## 3. Fix

Both OTA tails were raised to 12 uA, with every OTA device three times wider at the same current density, and CC lowered to 667 fF. RZ stays at 5 kohm. The OTA now slews vbp nine times faster and the RZ CC tail is a third as long.

A start-up mirror charges comp only while it is far below its operating point. NST1, a one-fin copy of the up legs driven by comp, is compared with NST2, which sinks four times the leg current density from the pump's own bias. While comp is low, the excess of NST1 flows through the diode NST3 and is mirrored with a gain of 4 (NST4 to NST6) into comp. At the operating point NST2 pulls the wake node to 12 to 19 mV and NST6 carries only the subthreshold leakage of NST4.

The OTA alone at the new size still took 29.4 ns at ss_cold, and an earlier mirror (sinking twice the leg density) with the old OTA took 44 ns at tt, so both are needed.

## 4. Results

Start-up time, from the same start-up deck on the schematic, at the calibrated rc code of each corner (8, 15 and 0):

| Corner  | vrep within 2 mV of vctrl, before | after   | vbp within 2 mV, before | after  |
|---------|-----------------------------------|---------|-------------------------|--------|
| tt      | 96.2 ns                           | 12.7 ns | 96.2 ns                 | 8.5 ns |
| ss_cold | 141.9 ns                          | 18.3 ns | 121.2 ns                | 9.5 ns |
| ff_hot  | 62.2 ns                           | 8.2 ns  | 57.2 ns                 | 7.1 ns |

At ff_hot the OTA's static offset is 1.9 mV (2.0 mV before), so the 2 mV window against vctrl is nearly closed by the offset. The replica node is within 2 mV of its own final value after 6.9 ns there. At tt the time is 9.2 ns at rc code 0 and 14.4 ns at code 15, and at ss_cold 17.9 ns at code 0. The deck's CPU time for 100 ns is 48 to 53 s a corner.

The replica loop gain was taken on the schematic with the loop broken at the OTA's replica input, the pump idle and vctrl at the locked value and 80 mV either side:

| Corner  | Crossover, before | after   | Phase margin, before | after (worst of three vctrl) | Gain margin, after |
|---------|-------------------|---------|----------------------|------------------------------|--------------------|
| tt      | 137 MHz           | 383 MHz | 83.2 deg             | 74.5 deg                     | 27.3 dB            |
| ss_cold | 172 MHz           | 476 MHz | 82.5 deg             | 71.5 deg                     | 24.8 dB            |
| ff_hot  | 120 MHz           | 327 MHz | 81.7 deg             | 74.2 deg                     | 30.3 dB            |

The low-frequency loop gain is unchanged (55.7, 62.1 and 47.1 dB). At the operating point NST6 carries 1.5 nA at tt, 0.04 nA at ss_cold and 62 nA at ff_hot (65 nA at most over the vctrl range), against the 12 uA tail, and the sense branch NST1 draws 0.36 to 0.61 uA.

The pump bench (`signoff sim signoff/stravik.toml pump --corner C`, schematic) before and after:

| Figure                        | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|-------------------------------|-----------|----------|----------------|---------------|---------------|--------------|
| Up/down mismatch (%)          | 0.148     | 0.149    | 0.112          | 0.112         | 0.457         | 0.437        |
| Unpark mismatch (%)           | 1.179     | 1.153    | 1.119          | 1.112         | 0.573         | 0.542        |
| First period after unpark (%) | 1.027     | 1.364    | 1.083          | 1.284         | 0.354         | 0.797        |
| Icp at trim code (uA)         | 39.667    | 39.667   | 43.072         | 43.072        | 37.218        | 37.212       |
| Icp R error (%)               | -0.933    | -0.934   | -12.585        | -12.585       | 16.294        | 16.277       |
| Dead zone (ps)                | 1         | 1        | 5              | 5             | 1             | 1            |
| Offset (ps)                   | 6.09      | 6.21     | 8.16           | 8.41          | 4.88          | 4.99         |
| Pump power (uW)               | 46.7      | 71.2     | 44.9           | 63.3          | 55.0          | 96.8         |

Every row the bench feeds is met at all three corners. The first period after unpark now shows more of the mismatch that the OTA sets up under the run's phase error, because the faster OTA reaches that balance within the period instead of over several. The pump's power rises by 24 uW at tt, 18 uW at ss_cold and 42 uW at ff_hot, almost all in the OTA tails, whose current follows the pump bias.

## 5. Operating-point trap

The first drawing of the mirror used one and two fins for NST5 and NST6. The pump bench's ripple deck at tt then printed a singular-matrix warning during gmin stepping, which the bench treats as a failed run, although its operating point and transient completed. Two and four fins give the same gain, and with them the bench ran without a warning at all three corners.
