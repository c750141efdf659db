# Settling run at tt: pump kick at the release

## 1. Observation

The first settling run at tt (behavioural ring and dividers, every other block transistors, started parked from band 2, RC code 3 and fine preset 19, closed with the PFD released half a reference period after the divider restart) closed with the feedback edge 153 ps late. Within 5 ns of the release vctrl rose from 284.9 mV to 301.9 mV, the phase error swung to -96 ps at 40 ns and back to +96 ps at 150 ns, and only then decayed. It was within 1 ps of its final value from 491 ns, but the divided period over the last ten cycles of the 520 ns window was still 53 ppm off, so the run does not count as locked. From about 170 ns on, the phase error follows the linear model started from the same state to within a few picoseconds (doc/plots/lock_tt.png). The settling run at ff_hot (band 7, RC code 0, fine preset 2) did the same: closing 169 ps late, vctrl from 357.5 to 378.9 mV within 20 ns, the phase error down to -54 ps and back to +152 ps, still 3.5 ps from zero and drifting 63 ppm at the end of its window.

## 2. Cause

Park switches off every leg of the main pump and of the replica, so the replica OTA has no feedback through the parked wait and its output (the up-leg gate bias) runs to the low rail. At the release the up legs carry several times their current until the OTA slews back, which takes tens of nanoseconds, and every comparison in that time adds up charge whatever the phase error. This is the pump fault of the design review of the first loop. The earlier loop runs hid it by starting the OTA at its working point.

## 3. Fix

None in the loop bench, which now starts every run with no initial value inside the pump. Park must steer both legs into the replica node so that the OTA stays in regulation while parked. The settling run at every corner will show the kick until that pump lands, and the model agreement stays far over its limit while it does.
