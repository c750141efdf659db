# Ring phase noise from a seeded noise transient

## 1. Method

The ring's phase noise is measured here in the time domain as a cross-check of the estimate from the impulse sensitivity function. Devices are silent in an ngspice transient, so the bench (`make ring-jitter`, the `ring_jitter` design bench at tt) places a seeded Gaussian current source across drain and source of each of the six 1000-fin inverter devices of the ring and runs the oscillator deck (iref, ldo, ring, lvlrest) for 300 cycles per seed.

The operating point is band 2 from the model's calibration on the committed tt plant table at N = 24. The control voltage, 0.28928 V, is the settled lock point from the loop bench's own search (`settled_lock`, two 30 ns oscillator runs), started at the model's 0.29093 V. The noiseless run reads 7.5056 GHz there.

Each source is sized from `.noise`. A short noiseless run gives the ring node voltages and vreg at 32 evenly spaced points of one cycle. Each device is then held at those gate, drain and source voltages by DC sources in turn, and its drain current noise is read through a noiseless 1 mohm sense resistor. The white level is taken at 1 GHz, where it differs from the level at 10 GHz by at most 0.26 % over all points. The drain noise of one device ranges from 0.16 to 48 pA/sqrt(Hz) over the cycle (NMOS) and from 0.20 to 36 pA/sqrt(Hz) (PMOS).

The level follows the cycle through a B-source. For each stage the angle of its gate and drain voltages around their centre, each scaled by its half swing, gives the phase of the cycle, and tells the rising half of the gate swing from the falling half. Every device's white level is tabulated against its own stage's angle, and the unit noise `trrandom(2 ts 0 1 0)` is scaled by sqrt(S(angle) / (2 ts)), because a Gaussian held for ts has a one-sided density of 2 sigma^2 ts below 1/ts.

## 2. Runs

The transient settings are listed below. CPU times are those of each ngspice process.

| Setting | Value |
|---|---|
| Time step (largest) | 0.667 ps, 200 steps a cycle, trap |
| Hold time ts | 2 ps, three steps |
| Seeds | 101 to 108 (`setseed` before `tran`) |
| Cycles read a seed | 300, from 15 ns after the start |
| Noiseless run | the same deck with the sources scaled by zero |
| CPU, one seed | at most 2.63 min |
| CPU, noiseless run | 2.47 min |
| CPU, whole bench | 23.3 min, at most two ngspice processes at a time |

## 3. Results

The accumulated jitter sigma(k) is the spread of the k-cycle delay between the eight seeds at each start edge, averaged over the start edges. Timing common to every seed drops out of it. The slope is a fit of sigma^2(k) = a + c_t k T over k = 1 to 60, each residual scaled by 1/k, and the single-sideband phase noise is L(f) = f0^2 c_t / f^2.

The table below gives the figures of the run on commit f8d20dd (schematic, pre-layout).

| Figure | Value |
|---|---|
| c_t | 5.48e-18 s |
| sigma a cycle, sqrt(c_t T) | 27.0 fs |
| Intercept a | 245 fs^2 |
| L(1 MHz) | -95.1 dBc/Hz |

sigma^2(k) / (k T) is 6.5e-18 s at k = 1 and 2, 6.3e-18 s at k = 5 and 10, and 5.2e-18 s at k = 50 and 100, so the growth is close to a random walk. The positive intercept means the first few cycles carry more jitter than the slope alone gives.

The noiseless run's jitter is numerical and deterministic, never random jitter. The next table compares it with the noisy runs, each taken as the spread of the k-cycle delay over the start edges of one run (the noisy figure is the root of the mean variance over the seeds).

| k | Noisy runs (fs) | Noiseless run (fs) | Between seeds (fs) |
|---|---|---|---|
| 1 | 29.5 | 2.5 | 29.4 |
| 2 | 41.9 | 4.1 | 41.5 |
| 5 | 65.2 | 9.4 | 64.8 |
| 10 | 92.5 | 18.1 | 91.7 |
| 20 | 124.5 | 34.2 | 124.8 |
| 50 | 174.3 | 72.9 | 186.3 |
| 100 | 201.8 | 112.2 | 262.8 |

At one cycle the noiseless floor is 133 times below the noisy variance. It grows with k because the period still changes by 22 ppm between the first and second halves of the read window as vreg settles. The spread between seeds removes that drift, so the slope is taken from it.

## 4. Coverage

The cross-check covers the white (thermal) drain current noise of the six stage devices, cyclostationary over the cycle, on the schematic at tt. Flicker noise is left out because `trrandom` is white, so the figures are the ring's thermal part only and lie below the ring's whole phase noise at 1 MHz. The band-switch devices and band capacitors, the output inverter, the level restore, the regulator and the reference are noiseless in these runs. Each device's noise is independent of the others, and the noise induced at the gate is not included.

The time step was not varied, so the effect of the 0.667 ps step on the slope has not been checked. A synthetic random walk with the same eight runs of 300 cycles gives c_t back within 10 % in the bench's tests, so the statistical error of this c_t is of that order.

## 5. Against the impulse sensitivity estimate

The estimate from the impulse sensitivity function and `.noise` (`make jitter` at tt, band 2, vctrl 0.2909 V, 7.528 GHz) gives the ring's white part alone as -94.5 dBc/Hz at 1 MHz, and -93.1 dBc/Hz with flicker. The transient's -95.1 dBc/Hz lies 0.6 dB below the white part, inside the transient's statistical error of about 10 % in c_t (0.4 dB). The two methods share the `.noise` of the devices but not the sensitivity, so the agreement supports the measured impulse sensitivity.
