# Jitter: noise of the regulator at vreg

## 1. Finding

The first jitter estimate at tt reads 27.1 ps rms from 10 kHz to 100 MHz at 7.5 GHz, against 4 ps. The regulator carries 99.9 % of the variance. The ring's own devices give 0.42 ps, the loop filter 0.81 ps, the pump 0.21 ps and the reference path, PFD and divider 0.15 ps (`make jitter` at tt, run folder `/work/runs/lead/jb`, schematic, band 2 at vctrl 0.2909 V).

The noise at vreg is 50 nV/sqrt(Hz) at 1 MHz and 44 nV/sqrt(Hz) at 10 MHz, and the ring's frequency gain from vreg is 39.8 GHz/V. The regulator follows vb up to its own bandwidth (177 MHz), so this noise reaches the ring unfiltered and is removed by the loop only below its 4 to 7 MHz bandwidth. The free-running contribution is -57 dBc/Hz at 1 MHz, 36 dB above the ring's own -93 dBc/Hz.

A `.noise` summary of the regulator deck from 100 kHz to 10 MHz names the sources. The largest are in the reference block: the vb leg's mirror device (NO6, 4 fins), the reference branch's device (NM0, 4 fins), the vb diode (NVB) and RVB. The vb node has no filter, so their current noise times about 20 kohm reaches the OTA's input. In the regulator itself the feedback resistor R1 (6 kohm, about 10 nV/sqrt(Hz) straight onto vreg) is the largest, then RP, RN and the OTA's input pair and loads.

## 2. Attempts

Each attempt below changes the regulator's noise deck only (iref and ldo with the ring as its incremental load of 18.9 ohm), and takes the ring, its gain from vreg and the loop from the same run. The figure is the regulator's share of the jitter alone. Scratch decks are in `/work/runs/lead/isf/att`.

| Attempt | Change                                                                    | vreg noise at 10 MHz (nV/sqrt(Hz)) | Regulator jitter (ps) |
|---------|---------------------------------------------------------------------------|------------------------------------|-----------------------|
| As drawn | none                                                                     | 44.0                               | 27.1                  |
| 1       | RC low-pass on vb at the regulator's input, 100 kohm and 10 pF            | 12.3                               | 7.7                   |
| 2       | 1, with R1, RN and RP divided by 4 and NGN and NGP at 16 fins             | 7.7                                | 5.0                   |
| 3       | 2, with the OTA's tail, input pair and loads at 66 fins                   | 6.7                                | 4.5                   |
| 4       | 3, with R1, RN and RP divided by 8 and NGN and NGP at 32 fins             | 5.5                                | 3.8                   |

vreg stays within 0.02 mV of its drawn level in every attempt, so the ring's operating point holds. No attempt reaches 4 ps in all, because the other sources add about 0.95 ps in quadrature and the margin of attempt 4 is too thin to leave room for them.

## 3. Next step

The attempts show where the cure lies: filter vb, lower the regulator's feedback network's resistance and raise the OTA's current. None of it is drawn yet, because each change must be checked on every bench before it stands. The vb filter's 1 us time constant also delays vb at power-up, so it needs a bypass switch held on through the start-up count. The regulator's pole and damping, the loop's phase margin (59.3 degrees at tt against 55) and the oscillator's tuning must then be re-run at every corner. The jitter row stays pending until then.
