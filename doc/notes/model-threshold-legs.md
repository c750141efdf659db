# Plant thresholds taken at first-cut values of a sign the circuit cannot make

## 1. Cause

The plant took the band threshold at its first-cut 20 % of period and the monitor threshold at I/57, and turned either round when `thr_neg` was set. The drawn comparison has no `thr_neg` pin, and its legs only source into the replica integrator, so an asserted leg always asks the oscillator to be fast by the threshold. The detector bench tied both legs low, so no run measured them.

## 2. Fix

The detector bench runs each leg asserted for the one reference period that the logic gives it, from the first counted reference edge, at the least latency. The threshold is the shift of the decision's turn from the plain turn in the same mode, each turn read from the bench's straight-line fit of vm - vr against the period error. The band leg (`thr1`) is read in the calibration mode from one case at -8 %, and the monitor leg (`thr0`) in the monitor mode from one case at -2 % beside two plain cases at +-1 %. The model bench makes the same four runs and feeds the plant `theta_band`, `theta_monitor` and the monitor gain. The plant ignores `thr_neg` until a sinking leg or a sign input is drawn.

The figures measured at tt are listed in the table below (`detector` bench, schematic, run folder of the repairs branch).

| Figure | Measured | First-cut |
|---|---|---|
| theta_band (% of period) | 8.51 | 20 |
| theta_monitor (% of period) | 1.38 | 1.75 |
| Monitor gain (mV per %) | 43.7 | 32 |

The monitor's plain cases read -55.0 and +32.4 mV at +1 and -1 %, so its line is drawn through two points only, and the -2 % case lies on it by assumption. ss_cold and ff_hot have not been run, and the model bench has not been run with the measured values.

## 3. Logic bench on the drawn legs

With `thr_neg` ignored, the logic bench (`signoff sim signoff/stravik.toml logic`, on the committed plant tables) fails 20 of its 90 cases. At every corner the end check at band 0, the slow band-0 preset and both quiet monitor cases fail, because the logic asks for a threshold towards slow that the drawn legs cannot give. At ss_cold the search at N = 24 ends in band 0 fast by less than the tables' first-cut band threshold of 20 %, so every case that locks at N = 24 fails there as well. The committed tables take the measured thresholds only when they are fitted again. A sinking leg or a sign input is the circuit's repair (pending threshold_sign).
