# Charge pump: replica node balance under a phase error

## 1. Observation

In the unpark run at tt the feedback lags the reference by 50 ps. The up leg current, which matched the down leg to 0.003 % while parked, rose by 1.03 % in the first reference period after unpark and stayed 1.16 to 1.30 % high for the rest of the run.

## 2. Cause

Between PFD pulses both main legs dump into the replica node, and the OTA holds that node's average charge at zero. A longer up pulse takes the up current away from the node for longer, so the OTA raises the up current until `Iup (1.25 T - Wup) = Idn (1.25 T - Wdn)`, where the 1.25 counts the quarter-size replica. For `Wup - Wdn = 50 ps` this gives +1.25 %, as seen. The effect vanishes in lock and, since it acts only on the difference of the pulse widths, it changes the loop gain during acquisition by about 2 % at a 50 ps error.

## 3. Status

No change was made. At the 100 ps phase error allowed at loop closing the shift would be 2.5 % in steady state, but the OTA reaches it only over several periods while the loop is removing the error. A larger replica or a dump node driven by a buffer from vctrl would reduce it.

## 4. Later fix

The main legs now dump into their own node, held at vctrl by a follower, and the replica node carries only the always-on replica legs (design note on the pump's pulse linearity). The OTA's balance no longer involves the pulse widths, and the unpark mismatch at tt fell from 1.15 % to 0.09 % (pump bench, schematic).
