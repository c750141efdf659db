# Settling run: largest step on the phase-domain ring

## 1. Observation

The settling run's ring, level restore and dividers were reduced to the oscillator phase, so that no 7.5 GHz edge bounds the time step, and the restored clock is held low. At tt the run stopped with "Timestep too small ... trouble with node refin" at a 20 ps largest step 22 ps after the PFD release (112.06 ns), at 10 ps at the next reference edge, and at 8 ps 28 ps after the release. With a 10 ns pump start the same deck stopped within the release or the first reference edges after it at 6, 8, 20 and 40 ps, and ran through the first 40 ns after the release at 4 ps.

A deck of the reference buffer alone (pulse source, 200 ohm, 10 fF, the two inverters and one inverter load, 300 ns, tt) ran clean at 4, 6 and 8 ps in all three source variants tried (200 ohm, 1 mohm, 30 ps edges). At 10 ps two of the three variants stopped, and at 14 ps one. At 20 and 40 ps these settings each stopped at least one variant: `trtol=1`, `reltol` 1e-4 and 3e-4, `abstol` 1e-10 and 1e-9, `rshunt` 1e9 and 1e11, `xmu` 0.3 to 0.45, gear integration, and a sine guide that forced steps of about 4 ps around every reference edge. `chgtol=1e-16` and `reltol=1e-4`, each with `trtol=1`, ran the 200 ohm variant clean and were not tried on the others. In the whole settling deck at 40 ps both stopped within 15 ns of the release.

## 2. Cause

Each stop follows a Newton failure at an edge of the reference buffer. The step is then cut to the minimum and the run never recovers, so one failure ends it. In the run dumped just before a stop, the 38 ps step ahead of the edge had left trapezoidal ringing of 2 to 20 mV on the inverter nodes, and Newton failed at a 1.65 ps step inside the edge. The cause inside the OSDI model or ngspice's step control was not isolated.

The truncation-error control does not resolve the behavioural feedback edge at a large step, because the gate charges it drives are below `chgtol`. At 20 ps the feedback edge times of the ring and divider block alone were off by up to 1 ps. A 1 pF copy of the feedback clock that loads nothing, with `trtol=1`, resolved them to 0.01 ps.

The cost of a time point is about 20 to 30 ms of CPU with the devices left in the settling run (idle frequency-compare path included), on a loaded machine. At a 4 ps largest step a single-threaded run took about 5.7 seconds per simulated nanosecond on that machine, which puts a 900 ns window near 100 minutes.

## 3. Fix

The settling run takes a 20 ps largest step with `trtol=1` and `reltol=1e-4`, the 0.05 ps first step, and the 1 pF guide on the feedback clock inside the behavioural block. This was the one setting above 4 ps that ran through the closing and the next 40 ns at tt (short pump start), at about 2.8 seconds per nanosecond. Against the same deck at a 4 ps step with the default tolerances, its phase errors over those 13 reference cycles differed by up to 0.68 ps, above the 0.2 ps that the step must hold. At tt the whole settling run (110 ns parked and a 900 ns window) took 41.5 CPU minutes, far above the aim of 8, and with the ten transistor cycles (29.9 CPU minutes) the loop bench exceeds its 45 minute limit.
