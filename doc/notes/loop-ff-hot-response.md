# Whole loop at ff_hot: phase steps and a faster response than the model

## 1. Observation

In the first whole transistor loop at ff_hot (4 ps largest step, started from a 50 ps phase error after two open-loop runs that corrected vctrl), the phase error moved in steps of about 3 ps every 40 ns between 150 and 350 ns after the PFD release. The loop settled in 376 ns, and its phase error undershot to -27 ps, where the linear model gave -14 ps and a slower tail.

## 2. Analysis of the response

The linear model was recomputed with the values of that run: RC code 0 (Icp 25.6 uA, R 1.5 kohm, C1 106 pF, C2 4.5 pF at the corner's passive scale), Kvco 9.6 GHz/V and N = 24. From a pure 50 ps phase step it gives a crossover of 2.51 MHz, 61 degrees of phase margin, a -3 dB bandwidth of 3.67 MHz, an undershoot of -10.4 ps at 214 ns and settling within 1 ps at 502 ns.

The table below gives the same response with one quantity changed at a time.

| Change | Undershoot (ps) | Settling (ns) |
|---|---|---|
| none | -10.4 | 502 |
| Kvco x1.5 | -8.3 | 435 |
| Kvco x2 | -7.1 | 393 |
| R / 2 | -19.7 | 793 |
| regulator pole at 100, 50, 20 MHz | -10.7, -11.0, -12.1 | 497, 491, 475 |
| oscillator 300 ppm fast at the first pair | -21.3 | 498 |
| oscillator 600 ppm fast at the first pair | -33.8 | 496 |

A higher loop gain shortens the settling but lowers the undershoot, and a lower damping raises the undershoot but lengthens the settling, so no single mis-stated loop quantity gives both. The regulator pole moves the response by under 2 ps. The oscillator gain at the lock point that the loop bench now fits at ff_hot is 10.8 GHz/V, 12 % above the 9.6 GHz/V of the secant across the band that the model used, which makes the model a little faster, not slower. A frequency offset at the first aligned pair does give the larger undershoot: about 400 ppm fast reproduces -27 ps. The first loop started from open-loop runs that left vctrl close to, but not at, the lock point, and from a pump whose up current was wrong for the first comparisons after the release (the design note on the pump start), so the transistor run did not start from a pure phase step, while the model did. The settling run at tt shows the same kind of start: a pump kick in the first nanoseconds moves vctrl by 17 mV, and the phase error then follows the model from the state that the kick leaves (the design note on the settling run's pump kick). A start-up charge on C1 also sets the amplitude of the slow tail near the zero, so the settling time of a run that does not start from a pure phase step can be shorter or longer than the model's. The recomputed model with a frequency offset alone does not settle faster (496 to 498 ns), so the 376 ns of the transistor run is put down to that start-up charge; no run here measures it directly.

## 3. Analysis of the steps

Steps of 3 ps, about one largest time step, repeating while the error is within a few picoseconds of zero, are the signature of a loop that stops correcting small errors and then corrects in one kick once the error grows, with a frequency offset carrying the phase between kicks. The first loop still drifted 13.4 ppm at ff_hot after settling, which a type-2 loop with a linear detector cannot do.

A short run at ff_hot tells the circuit from the simulator. The PFD, pump and filter with their own current reference (RC code 0, pump OTA started at its working point) were given reference and feedback clocks a fixed error apart, each through an inverter pair, and the C1 voltage was read over the five comparisons after the PFD release. The table below gives its change at a 4 ps and at a 1 ps largest step.

| Feedback lag (ps) | -2 | 0 | 2 | 4 |
|---|---|---|---|---|
| C1 change, 4 ps step (uV) | 2.5 | 4.3 | 5.9 | 9.3 |
| C1 change, 1 ps step (uV) | 1.3 | 3.9 | 6.4 | 9.0 |

At 1 ps the change is linear in the error, 1.28 uV per ps, so the PFD and pump have no dead band at ff_hot. At 4 ps the slope is 0.85 uV per ps from -2 to 2 ps and 1.7 uV per ps from 2 to 4 ps, most likely because the difference of the up and down pulse widths is resolved only to the time grid, which the reference source's breakpoints restart at every reference edge while the feedback edge moves across it. That mechanism is inferred from the two runs, not traced step by step. The steps of the first loop are therefore an artefact of the 4 ps largest step, not a dead zone of the circuit. The offset at zero error (3.9 uV in 17.5 ns, about 24 nA into C1) is the pump and filter leakage at 125 C that the static phase error cancels.

## 4. Fix

The loop bench compares the settling run with a model that starts from the same phase step and from the same frequency offset, measured as the fitted Kvco times the distance of vctrl at the first pair from its settled value, and prints that offset (`closing_offset_ppm`). A loop run that must judge the phase error within 1 ps, or a divided period within 10 ppm, needs a largest step near 1 ps in its last reference cycles, or it reads the time-grid artefact. At 4 ps that is not yet the case, and the settling figures of every loop run are read with that caveat.
