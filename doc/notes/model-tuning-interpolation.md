# Lock point of a low band between tuning points

## 1. Observation

The loop bench starts its settling run from the band, RC code and fine preset
that the model's calibration finds on the corner's plant table. In the
clean-clone CI run of 5894d8f the settling run closed 1.1 % slow at tt and
ss_cold (closing offsets of -11052 and -10825 ppm) and 0.46 % slow at ff_hot,
so the phase error swung from 177 ps to 302 ps at tt before it came back, and
the settling took 472 ns of its 600 ns window. The model's calibration put
vctrl at 0.2822 V at tt (band 2), where the settling run locked at 0.2888 V
and the whole transistor loop (make loop, same codes) at 0.2905 V.

## 2. Cause

The plant table holds each band's frequency at five vctrl points, 105 mV
apart, and the model joined them with straight lines. The low bands bend hard
near the bottom of the window (band 2 at tt rises 6.7 GHz/V between the first
two points and 13.7 GHz/V between the next two), so the straight line through
0.245 V and 0.35 V lies above the curve, and the lock point of 7.5 GHz came
out 3.5 mV low. A cubic through the same points gives 0.2858 V, the value that
the loop bench's own quadratic fit of the ring gives (0.2858 V).

## 3. Fix

The plant's tuning curve is a monotone cubic (PCHIP) through the measured
points of each band, with the end slopes outside them, and its gain is the
cubic's slope. The lock points of the calibrated bands move as below, against
the vctrl at which the settling run of 5894d8f settled. The offsets are
computed from the plant table's points with the cubic's slope, not from a new
settling run.

| Corner  | Band | Straight lines (V) | Cubic (V) | Settling run (V) | Offset, straight | Offset, cubic |
|---------|------|--------------------|-----------|------------------|------------------|---------------|
| tt      | 2    | 0.2822             | 0.2877    | 0.2888           | -1.24 %          | -0.21 %       |
| ss_cold | 0    | 0.2634             | 0.2695    | 0.2710           | -1.50 %          | -0.30 %       |
| ff_hot  | 7    | 0.3605             | 0.3609    | 0.3633           | -0.38 %          | -0.32 %       |

The remaining 0.2 to 0.3 % lies between the oscillator bench's tuning and the
loop's own lock point (the whole transistor loop settles 1.7 to 2.1 mV above
the settling run). The logic bench (60 cases) passes with the cubic.

The model bench was run again with the cubic at every corner
(`signoff sim signoff/stravik.toml model --corner C`, schematic, run folders
/work/runs/tuning/model_C). The table gives its figures beside those of the
clean-clone CI run of 5894d8f with straight lines.

| Figure               | tt, lines | tt, cubic | ss_cold, lines | ss_cold, cubic | ff_hot, lines | ff_hot, cubic |
|----------------------|-----------|-----------|----------------|----------------|---------------|---------------|
| bw_min_mhz           | 6.17      | 6.71      | 5.83           | 5.24           | 5.55          | 5.92          |
| bw_max_mhz           | 6.77      | 7.27      | 6.76           | 7.09           | 5.86          | 6.26          |
| pm_min_deg           | 59.1      | 59.4      | 58.3           | 57.5           | 58.6          | 59.0          |
| settle_ns (worst N)  | 777.6     | 819.2 (17)| 851.2          | 998.4 (23)     | 921.6         | 838.4 (24)    |
| cal_failures         | 0         | 0         | 0              | 0              | 0             | 0             |

The settling time moves by up to 150 ns from one N to the next at ss_cold,
because the closing lands on either side of the slow tail of the filter's
zero. At N = 23 with the residual on the fast side the phase error passes
through zero 360 ns after the closing, overshoots by 4.9 ps and comes back
within 1 ps only 620 ns after the closing (model sequence on the ss_cold table).
With straight lines the same case approached from below and settled 195 ns
sooner. The settle row is therefore met by 1.6 ns at ss_cold with the more
exact curve.

The loop bench at tt with the cubic (`signoff sim signoff/stravik.toml loop
--corner tt`, run folder /work/runs/tuning/loop_tt) starts from fine code 27
in place of 30 and closes 0.14 % fast (1362 ppm) in place of 1.1 % slow. Its
settling run settles 401.5 ns after the release (471.9 before), and its
agreement with the model is 8.8 % (36.8 % before), with spur -50.2 dBc,
6.35 mW and locked 1 as before.
