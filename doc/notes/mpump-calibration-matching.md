# Measure pump: matching of the calibration sources

## 1. Observation

The offset testbench (20 seeds, schematic) left a trimmed calibration decision at a period error whose mean plus three sigma was 4.15 % at tt, with three seeds out of the trim range. A DC run of one pump shows where the up-down mismatch comes from. The integrator is held at vmid, ib is 10.19 uA (13.88 uA at ff_hot), and each device's threshold is moved by 1 mV in turn. With the sigma that the offset testbench draws (34 mV over the square root of the fins), one sigma of (I_up - I_dn)/I of one pump is given below. The nmos diode N1 and N2 adds under 1 % in calibration mode because it scales up and down together.

| Group of devices | Fins | Calibration, tt | Monitor, tt |
|---|---|---|---|
| N3, N4 (feeder of the pmos diode) | 6 x2 | 13.6 %, 9.0 % | 12.0 %, 7.9 % |
| N5, N6 (pmos diode) | 6 x2 | 10.6 %, 6.8 % | 9.4 %, 6.0 % |
| N11, N12 (calibration sink) | 12 x2 | 10.3 %, 6.6 % | 1.1 %, under 1 % |
| N18, N19 (calibration source) | 12 x2 | 8.0 %, 4.9 % | under 1 % |
| Whole pump | | 25.7 % | 19.0 % |

At ff_hot the whole pump gives 20.1 % in calibration mode and 13.7 % in monitor mode. The DC run did not converge at ss_cold.

## 2. Cause

A trimmed decision is off by (dI_main - dI_replica)(w_cal - w_trim)/C, where dI is I_up - I_dn of one pump and w is the width of the detector's pulse pairs. With 25.7 % a pump at 20.2 uA, a width difference of 0.11 ns (0.15 ns of calibration latency against the copy's 39 ps) and 190 fF, this is 4.3 mV one sigma, or 1.31 % of period at 3.26 mV per percent. The offset testbench found 1.27 %. The sources run near 1.7 uA a fin, where 1 mV of threshold moves the current of a stack of two by about 1.7 %, so fin area is the only lever at a fixed current.

The trim itself leaves 0.10 to 0.17 % one sigma (the note on the residual of the trim comparison), so 0.3 % at three sigma leaves the pumps about 0.05 % of period. That is about 1 % a pump, 26 times better than now, or some 660 times the fin area in every device between ib's mirror and the integrator. A copy delay matched to the mean latency of a calibration comparison would leave only the spread of the wait for the first oscillator edge (about 46 ps one sigma at 6.25 GHz). The need would then be about 2.4 % a pump, still some 120 times the fin area.

## 3. Fix

Not fixed. A first step was run and is not in the schematic. The feeder and the pmos diode were made 48 fins (eight times the current at the same density, so pb and every pmos leg keep their currents), and the calibration sink and source became stacks of four 24-fin devices. The DC run gave 10.95 % (calibration) and 8.4 % (monitor) at tt, with up and down currents of 19.69 and 19.78 uA in place of 20.09 and 20.27 uA. The testbenches at tt then gave the following.

| Testbench at tt | Figure | Present pump | First step |
|---|---|---|---|
| offset | residual_3sigma_pct | 4.15 | 2.23 |
| offset | residual_mean_pct | -0.35 | -0.45 |
| offset | trim_failures | 3 | 0 |
| offset | path_offset_sigma_mv | 6.18 | 3.37 |
| offset | latency_term_pct | -0.12 | -0.26 |
| offset | trim_residual_3sigma_pct | 0.44 | 0.50 |
| detector | sign_errors (of 26) | 0 | 0 |
| detector | worst_margin_mv | 1.67 | 0.67 |
| detector | offset_pct_greatest_latency | -0.47 | -0.78 |

At ss_cold the offset testbench gave a residual of 2.44 % (5.21 % with the present pump), a mean of -0.38 %, no trim failure (five), a path offset of 3.83 mV one sigma (6.74 mV) and a latency term of -0.19 % (-0.07 %). The detector testbench at ss_cold gave no sign error, a least margin of 1.01 mV (1.79 mV) and a crossing at 0.6 ns of -0.60 % (-0.30 %). Neither testbench was run on the step at ff_hot.

The residual fell by the ratio that the DC run predicts (0.47 against 0.43), and no seed ran out of the trim range. The stacks of four carry three internal nodes that recover when the switch closes, so the nominal latency term and the detector's crossing at 0.6 ns both grew, as in the note on the offset that grows with latency. Larger stacks would make that worse. The RC-trim testbench could not judge the step: it stops with "timestep too small" at the first reference edge (node xdref.mid) at tt and ss_cold, on the present pump as well, and at ff_hot it chose code 0 with a margin of +0.03 codes on both pumps.

Sizing alone cannot reach the figure. The next step is a pump whose calibration sources never switch off: each source is steered between v and a node held at vmid, so that its drain and inner nodes do not swing, and sources of a hundred times the area do not load v. An up-down balance trim of the main pump, set in a comparison at a long width before the comparator trim, would remove the width term without that area.
