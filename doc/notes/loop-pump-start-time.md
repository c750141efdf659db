# Loop runs: start-up time of the pump from zero

## 1. Observation

With no initial value on any node inside the pump, a deck of the current reference, the pump and the filter, unparked with the PFD held reset and vctrl at 0.33 V, brought the replica node within 2 mV of vctrl only after about 90 ns at tt, 140 ns at ss_cold and 55 ns at ff_hot. Until then the up-leg gate bias rises at about 5 mV/ns from 0 V and the replica node sits near the upper rail.

## 2. Cause

The replica OTA charges its 2 pF compensation capacitor (scaled by the corner) from a tail of a few microamperes, so it slews for most of its 0.4 to 0.56 V swing. The earlier loop runs hid this by starting the up-leg gate bias at its working value.

## 3. Fix

Every loop run releases the divider only after this start-up: 110 ns at tt, 160 ns at ss_cold and 80 ns at ff_hot, which the IP's own start-up count must also cover. In the ten-cycle run the transistor ring runs through that wait, which costs about as much CPU time as the ten cycles themselves. A pump whose OTA reaches its working point faster, or keeps it while parked, shortens both runs.

The pump's replica OTA was then given 12 uA tails, a 667 fF compensation capacitor and a start-up mirror that charges it only while the up-leg bias is far from its level (design note on the pump's start-up). From zero and unparked the replica node is now within 2 mV of vctrl after 12.7 ns at tt, 18.3 ns at ss_cold and 8.2 ns at ff_hot, and the ten-cycle run waits 25, 30 and 20 ns. Parked, both legs dump into the replica node, which stays about 0.39 V above vctrl until the OTA has slewed, and a deck of the current reference, PFD, pump, filter, preset DAC and regulator with park and cal_en held settled only after 96 ns at tt, 142 ns at ss_cold and about 65 ns at ff_hot (where the OTA's own offset is 2.0 mV). The settling run released after 40 ns started with the replica node railed, and its first comparisons after the release moved vctrl by 17 mV (agreement 224 % at tt). The settling and whole-loop runs therefore still wait 110, 160 and 80 ns.
