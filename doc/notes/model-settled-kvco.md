# Oscillator gain at the calibrated points

**Seen.** The model's bandwidth and phase margin took Kvco as the slope of
the tuning cubic at each calibrated point. The cubic runs through five points
105 mV apart, each read 1.5 to 4.5 ns after the ring starts, before the
regulator has settled.

**Cause.** Between the points the cubic's slope follows the shape of the
interpolation, not the ring, and the points themselves carry the
regulator's start-up.

**Fix.** The model bench runs the oscillator bench's deck twice at each
calibrated point (band and vctrl of every closed calibration, at both
residual signs), 4 mV either side of it, and reads each run's frequency from
10 to 30 ns, as the loop bench reads its lock point. Kvco is the secant of
the two runs. Calibrations at the same N and band within 1 mV share their
runs. The bench prints Kvco at every point beside the cubic's slope, and
`kvco_min_ghz_per_v` and `kvco_max_ghz_per_v`.

The table gives the ss_cold points of the model bench run in
/work/runs/model/ss_cold (schematic, 5.23 % residual). The 15 points took
6.06 CPU minutes of the bench's 29.6.

| N | Band | vctrl (V) | Settled runs (GHz/V) | Cubic (GHz/V) | Difference |
|---|---|---|---|---|---|
| 16 | 2 | 0.2517 | 9.166 | 8.894 | +3.1 % |
| 16 | 3 | 0.3222 | 10.046 | 9.792 | +2.6 % |
| 17 | 2 | 0.2819 | 10.743 | 11.470 | -6.3 % |
| 17 | 3 | 0.3551 | 9.964 | 9.719 | +2.5 % |
| 18 | 1 | 0.2132 | 7.134 | 6.742 | +5.8 % |
| 18 | 2 | 0.3084 | 11.418 | 11.814 | -3.4 % |
| 19 | 1 | 0.2524 | 10.824 | 10.551 | +2.6 % |
| 19 | 2 | 0.3362 | 11.598 | 10.706 | +8.3 % |
| 20 | 1 | 0.2783 | 12.447 | 13.249 | -6.1 % |
| 21 | 1 | 0.3010 | 13.230 | 13.946 | -5.1 % |
| 22 | 0 | 0.2114 | 8.363 | 8.002 | +4.5 % |
| 22 | 1 | 0.3240 | 13.552 | 13.066 | +3.7 % |
| 23 | 0 | 0.2461 | 12.337 | 11.459 | +7.7 % |
| 23 | 1 | 0.3486 | 13.467 | 12.905 | +4.4 % |
| 24 | 0 | 0.2695 | 14.313 | 14.966 | -4.4 % |

At tt (/work/runs/model/tt) the 17 points lie between -5.9 % and +5.4 %
of the cubic's slope, and took 11.53 CPU minutes of the bench's 34.0. At
ff_hot (/work/runs/model/ff_hot) the 18 points lie between -3.7 % and
+3.0 %, and took 10.14 CPU minutes of 47.1.

Note that only the bandwidth and phase margin take the measured gain. The
plant that the logic's sequence closes still runs on the tuning cubic, so
the settle row carries the cubic's slope, up to 8.3 % off at ss_cold.
