# Loop bench: CPU time of its two runs

## 1. Observation

The `loop` bench is the longest bench of a CI run. Its settling run took 96,805 time points at tt in the clean-clone CI run before this change (1000 ns window after the PFD release, 1110 ns in all), and 33.2 CPU minutes for a 700 ns window in an earlier run outside CI. The ten-cycle run took 37,805 points and 31.1 CPU minutes. With the fits, the bench used over 60 CPU minutes a corner, against an aim of 30, and its wall time was set by the slower of the two runs.

The settling run's points were counted by their place in the reference period, over the first 13 periods after the closing at tt, where the phase error is near 300 ps and the feedback edges lie apart from the reference edges. The table below gives the points a period, at the 20 ps largest step and added at each edge.

| Where | Reference through the inverter pair | Reference onto the pin |
|---|---|---|
| At the 20 ps largest step | 158 | 158 |
| Added at the reference rise | 30 | 15 |
| Added at the reference fall | 29 | 12 |
| Added at the feedback rise | 37 | 37 |
| Added at the feedback fall | 35 | 36 |
| Added at the pump pulses and elsewhere | 20 | 19 |
| All | 309 | 277 |

The ten-cycle run stays at its 4 ps largest step throughout (250 points a nanosecond), and three quarters of its 147 ns are the start-up before the divider release.

## 2. Cause

Each edge of the reference passed through the bench's two inverters before the core, and both edges of each inverter were resolved, so every reference edge cost about twice the points of the same edge fed onto the pin. The feedback guide resolves both feedback edges, although only the rise is timed, because every trial with a slow feedback fall stopped (section 3).

The ten-cycle run's start-up is set by the pump. A deck of the current reference, PFD (held reset), pump, filter, preset DAC and regulator (70 ohm in place of the ring), with no initial value inside the pump, brought the replica node within 2 mV of vctrl only 96 ns after the start at tt. The OTA output rises from 0 V through its 2 pF compensation capacitor, which the start from `uic` leaves with the whole supply across it. The transistor ring runs through that wait at the 4 ps step.

## 3. Trials

Larger steps and cheaper edges were tried on the settling deck at tt over the parked start and the first 13 reference periods after the closing, and on the ten-cycle deck. Every trial below stopped with "timestep too small", in every case naming `ref` or `refin`.

| Trial | Where it stopped |
|---|---|
| Settling run, reference onto the pin, 40 ps largest step | 118.65 ns, at a feedback fall |
| Same, 80 ps | 117.03 ns, at a feedback rise |
| Guide with a slow fall (feedback sharp), 20 and 40 ps | 115.36 and 115.32 ns, at the feedback fall |
| Feedback and guide with a slow fall, 20 ps, without and with the initial value on vmid | 115.36 and 112.23 ns |
| Same, 40 ps | 112.23 ns, just after the release |
| Ten-cycle run, reference onto the pin, 8 and 20 ps | 5 to 23 ps after the start |
| Ten-cycle run, inverter pair, 8 ps | 23 ps after the start |
| Same, with a 20 ps sine guide on 1 pF for the first nanosecond | 0.17 and 0.68 ns after the start |

## 4. Fix

The settling run feeds the reference through 200 ohm straight onto the core's `ref` pin (pulse source with 10 ps edges, plus the wire load), and its window is 700 ns after the release, which covers the specification's 1 us settling from the search start less about 330 ns of search and preset. The decks with the transistor ring keep the inverter pair and the 4 ps step with which they have run at every corner. No loop deck sets an initial value on `vmid` or on the integrators `vm` and `vr` any more. The runs at tt, ss_cold and ff_hot started and locked without them. vmid comes up from zero within 2.5 ns in the pump deck above. In the settling run at tt vctrl is pulled to 132 mV 3.5 ns after the start and is back within 2 mV of the preset at 22 ns, 90 ns before the release.

The table below gives the `loop` bench at tt after the change (`signoff sim signoff/stravik.toml loop --corner tt`, schematic, behavioural ring and dividers in the settling run), on a machine shared by eight single-threaded jobs.

| Figure | Before | After |
|---|---|---|
| Settling run, time points | 96,805 (1000 ns window) | 64,748 (700 ns window) |
| Settling run, CPU (min) | 33.2 (700 ns window) | 31.3 |
| Ten-cycle run, time points | 37,805 | 37,804 |
| Ten-cycle run, CPU (min) | 31.1 | 30.9 |
| Fits, CPU (min) | about 1.1 | 1.24 |
| Bench wall time (min) | 77 (CI run, heavier load) | 35.7 |
| Settled after the release (ns) | 728 (C1 133 pF) | 462 |
| Locked | 1 | 1 |

The figures of the same run were: closing error 138 ps, settled 462 ns after the release at -2.8 ppm, ten cycles counted right with the correction of the right sign, spur -49.4 dBc, power 6.33 mW.

At ss_cold (same command) the settling run took 66,827 points and 31.1 CPU minutes and settled 418 ns after the release at -1.0 ppm, and the ten cycles, with 160 ns of start-up, took 50,697 points and 39.6 CPU minutes (fits 1.2, wall time 41 minutes). It locked, with spur -46.9 dBc and power 4.52 mW. At ff_hot the settling run took 63,338 points and 28.0 CPU minutes and settled 360 ns after the release at -0.7 ppm, and the ten cycles took 30,517 points and 23.1 CPU minutes (fits 1.4, wall time 30 minutes). It locked, with spur -52.1 dBc, power 10.3 mW and agreement 15.5 %.

The step was checked against a reference run of the same settling deck at tt, at a 4 ps largest step with the default tolerances, over the parked start and 45 ns after the release (40,317 points, 11.5 CPU minutes). The phase errors of the 20 ps run differ from it by 0.22 ps at the first pair after the closing, growing to 0.46 ps at the thirteenth, above the 0.2 ps that the step must hold. With the initial values on vmid and the integrators the same pair of runs differed by 0.37 to 0.50 ps, and the earlier deck with the inverter pair by up to 0.68 ps (design note on the settling run's largest step). The settling run's accuracy is therefore still open.

The aim of 30 CPU minutes a corner and 20 minutes of wall time is not met. The ten-cycle run alone takes 31 to 40 CPU minutes, and the settling run about 31. A supply ramp at the start of the decks, in place of the supply's initial value, was not tried. It would let the pump's compensation node follow the supply up, so that the OTA output starts near the supply and slews about half as far.

## 5. Parked wait with the pump's own dump node

The pump's main legs now dump into a node of their own (design note on the pump's pulse linearity), so parked, its replica node settles in 15.2, 18.4 and 14.5 ns and the dump node in 19.8, 26.8 and 13.2 ns at tt, ss_cold and ff_hot, as unparked. The settling run's parked wait is cut from 110, 160 and 80 ns to 35, 45 and 30 ns. The loop bench was run once at each corner with that wait and a window of 500 ns after the release in place of 600 ns (`signoff sim signoff/stravik.toml loop --corner C`, schematic, run folders /work/runs/me/loop_C, three benches side by side on 8 cores with two model benches).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling run, CPU (min) | 18.3 | 17.9 | 18.9 |
| Ten-cycle run, CPU (min) | 12.0 | 12.5 | 10.8 |
| Fits, CPU (min) | 1.66 | 1.65 | 1.63 |
| Settled after the release (ns) | 420.7 | 388.7 | 318.3 |
| Divided period error over the held part (ppm) | 14.8 | 8.2 | -2.5 |
| Agreement with the model (%) | 6.0 | 8.2 | 2.8 |
| Locked | 0 | 1 | 1 |

At tt the 500 ns window left 79 ns after the settling, and the divided period over that part read 14.8 ppm against the 10 ppm that `locked` asks, because the phase error still drifts inside its 1 ps band. The window is therefore back at 600 ns, which left 128 ns of hold at tt and read -6.7 ppm before. The parked wait of 35, 45 and 30 ns stands. Every other figure of these runs is the bench's at 600 ns to within the last cycles of the window, except that the agreement takes its final value from the last ten cycles of the longer window.
