# Loop decks: start from the operating point

## 1. Observation

Both decks of the `loop` bench start with `uic` from zero on every node but a few, and then wait for the bias to come up: the settling run waits 110, 160 and 80 ns parked at tt, ss_cold and ff_hot for the pump's replica node, and the ten-cycle run waits 25, 30 and 20 ns for the unparked pump. A chip sits parked for microseconds during calibration, so the physical state at the closing is the parked DC operating point, and the wait is a cost of the simulation alone (about a fifth of the settling run and two fifths of the ten-cycle run). Starting both decks from ngspice's operating point, without `uic`, was tried on the bench's own deck text at tt and ss_cold. No start from the operating point was found that holds, and both decks keep their start from zero.

The closing logic was run alone under d_cosim, with the reference and its outputs through the bench's bridges and 1 kohm. Every output was 0 V at t = 0 and stayed there for the first 40 ps, the model's output delay. Only then did park, pfd_rst, div_rst, cal_en, int_rst and det_rst go high and the calibrated band, RC and fine codes reach the pins, where they stayed until the load at 12.8 ns. In the operating point of a deck that the logic closes, the pins are therefore unparked, with every code at 0 and the PFD and divider free.

The table below lists the operating points tried on the settling deck at tt (behavioural ring, level restore and dividers, every other block on transistors), each a transient of 1 ps without `uic`, with the ring's phase integrators held by `.ic`.

| Deck and setting | Result |
|---|---|
| As in the bench, the logic under d_cosim | Newton, gmin and source stepping and the transient fallback failed; singular matrix at `xdut.xob.b2` and at the thermal node of the detector's MOS capacitor N110 |
| Same, `rshunt=1e12 gminsteps=0` | failed; singular matrix at the same thermal node |
| PWL sources at the parked levels in place of the logic | failed as in the first row |
| Same, `cmp_q` held by `.ic` | failed, also with `noopiter`, with `gminsteps=0` and with `rshunt=1e12` |
| Same, without the preset DAC, or without the charge pump | failed |
| Same, without the frequency-compare path | converged through dynamic gmin stepping in 5.3 CPU s |
| Same, with the frequency-compare path but without its comparator | converged through dynamic gmin stepping in 15.4 CPU s, with no warning |
| Same, with the comparator and `cmp_q`, its inverse `qb` and its tail node held by `.ic` | failed |
| Current reference and frequency-compare path alone, ideal pin levels | converged through gmin stepping in 2.2 s, with `cmp_q` at 0.350 V |
| Detector alone | singular matrix at the drain node of N110 on the first Newton step, then converged through gmin stepping |
| Logic under d_cosim, `optran 0 0 0 10p 20n 2n` | the transient operating point finished in 46 to 60 CPU s, but XSPICE's analog and event alternation started it again five times or more (17 times in 15 CPU minutes in one deck); at ss_cold the second one stopped with timestep too small |
| Same, `noopalter` | one transient operating point, but the logic's outputs never reached the pins (0 V at 1 ns) |

The ten-cycle deck (whole core on transistors, PWL controls, ring node n1 and the filter held by `.ic`) failed the plain operating point with singular-matrix warnings at the thermal node of the detector's N126. With `optran 0 0 0 1p 10n 2n` ngspice reported a successful transient operating point, but the run started with vctrl at 1.35 mV instead of its initial value, vmid at 0.328 V and still rising, and vreg at 0.256 V. The run took 423 CPU s for 12 ns, more than the 25 ns wait that it was to replace.

## 2. Cause

d_cosim gives no output during the operating point. Its outputs start low and take their first values one output delay after t = 0, so no deck that the logic closes can be solved parked unless the bench holds the pins.

The whole core has no operating point that Newton iteration reaches, with or without stepping, although its parts converge alone through gmin stepping. Three parts have no DC solution of their own or a singular first step: the comparator's output latch, which has no reset and came out half-way at 0.350 V, the detector's MOS capacitors, whose drain, source and bulk all sit on one supply, and the nodes between two off devices in the measure pumps' mode legs and the decoders (design notes on the detector testbench's operating point and on the filter decoder's operating point). The comparator is what stops the whole core: without it the rest converges through dynamic gmin stepping with no warning, and holding its latch and tail nodes did not help. Which of its nodes the solution fails on was not isolated.

ngspice's transient operating point ramps the supplies, runs for the given time and keeps the state at its end as the operating point. Nodes given by `.ic` are not held during it, and 10 or 20 ns is shorter than the start-up of the current reference and of the pump's replica loop (design notes on the current reference's and the pump's start-up), so the state it returns is not a DC point.

## 3. Fix

None in the decks. Both keep their start from zero with the waits of the design note on the pump's start-up time in the loop runs. A start from the operating point needs two things that were not reached here: the logic's pins held at their parked levels through the operating point and handed to the logic after its first outputs (a behavioural blend of each pin between its parked level and the logic's bridge, released at 0.2 ns, was tried, but with the transient operating point its run started from zero on every node, so it was not judged), and a DC solution of the whole core with the comparator in it, which neither Newton iteration nor gmin or source stepping gave on this deck, also with `cmp_q` held.

## 4. Start frequency of the ten-cycle run

The ten-cycle run is meant to start in lock, but in the clean-clone CI run before this change its phase error grew over the ten cycles from 64 to 224 ps at tt, from 152 to 275 ps at ss_cold and from 111 to 192 ps at ff_hot, about 0.5 % of frequency. It started at the vctrl that the fit reads from the oscillator bench (0.2858 V at tt), while the settling run settled at 0.2888 V with vreg at the fit's vreg_lock.

The oscillator bench reads each tuning point 1.5 to 4.5 ns after the ring starts, and the regulator is still falling towards its level under the ring's load in that window. The same bench deck was run for 30 ns at tt in band 2 (`osc.deck`, schematic). The table below gives the mean frequency and vreg in each window after the ring starts.

| Window | f at 0.28575 V (GHz) | vreg (V) | f at 0.28875 V (GHz) | vreg (V) |
|---|---|---|---|---|
| 1.5 to 4.5 ns | 7.49851 | 0.46200 | 7.53982 | 0.46303 |
| 5 to 10 ns | 7.44577 | 0.46074 | 7.48640 | 0.46177 |
| 10 to 20 ns | 7.45239 | 0.46092 | 7.49321 | 0.46194 |
| 20 to 30 ns | 7.45165 | 0.46091 | 7.49246 | 0.46193 |

Settled, the ring at the fitted vctrl runs 0.64 % slow with vreg 1.1 mV low, and 3 mV higher it runs within 0.1 % of 7.5 GHz. This, and not the ring's load in the core, is the offset that the design note on the ten-cycle run's start frequency described. The behavioural ring of the settling run is fitted in vreg, so it locks at the settled vctrl.

The fit now runs the same bench deck for 30 ns at the fitted vctrl ± 4 mV and interpolates the mean frequency from 10 to 30 ns to 7.5 GHz. The ten cycles start there. The two runs cost about 40 CPU s a corner. The table below gives the ten-cycle run before (clean-clone CI run of the tree with the 110 ns parked wait) and after, at tt from `signoff sim signoff/stravik.toml loop --corner tt` and at ss_cold and ff_hot from the bench's own ten-cycle deck run alone at the settled vctrl (schematic).

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| Start vctrl (V) | 0.28575 | 0.28927 | 0.26763 | 0.27090 | 0.36117 | 0.36473 |
| First pair (ps) | 64.2 | 86.3 | 152 | 49.3 | 111 | 163.4 |
| Last pair (ps) | 224.1 | 84.3 | 275 | 102.0 | 192 | 92.5 |
| Spur (dBc) | -50.29 | -58.86 | -45.54 | -55.35 | -48.8 | -52.95 |
| Power (mW) | 6.352 | 6.362 | 4.56 | 4.529 | 10.37 | 10.41 |
| CPU (min) | 13.9 | 13.2 | 14.7 | 13.5 | 12.6 | 12.5 |

At tt the phase error stays within 86 to 94 ps over the ten cycles. At ff_hot the first pair lands 163 ps late (the restart places it within half an output period of the 100 ps aimed at) and the first cycle moves it by under 1 ps, after which the loop pulls it in to 92 ps with C1 rising 0.54 mV. At ss_cold it still grows, by 13 ps in the first cycle and under 2 ps in the last. The cause is the start from zero: in the same run the output frequency over 5 ns windows rises from 7.451 GHz at 25 ns to 7.499 GHz at 65 ns, with vreg from 0.46616 to 0.46717 V, so vreg has not settled at the divider release 30 ns after the start (at tt 7.479 GHz at 25 ns, 7.505 GHz at 60 ns). A start from the operating point would remove it.

## 5. CPU time

The CPU time of the two runs is unchanged apart from the settled oscillator runs in the fit. The table below gives the `loop` bench at tt before (clean-clone CI run) and after (`signoff sim signoff/stravik.toml loop --corner tt`, schematic, behavioural ring and dividers in the settling run).

| Figure | Before | After |
|---|---|---|
| Fits (CPU min) | 1.4 | 1.62 |
| Settling run (CPU min) | 25.6 | 28.1 |
| Ten-cycle run (CPU min) | 13.9 | 13.2 |

The settling deck is the same as before, and its figures are the same to the printed digits (closing error 177.2 ps, settled 471.9 ns after the release at -6.68 ppm, agreement 36.8 %), so its CPU time differs only by the load of the shared machine. The bench locked at tt (spur -58.86 dBc, power 6.362 mW). The bench was not run whole at ss_cold or ff_hot with this change.
