# Noise sources: stage decks of the edge jitter estimate

## 1. Observation

The edge jitter estimate holds every inverting stage on an edge's path at the input level that puts its output at mid-rail and runs `.noise` there. Four decks failed on the way.

1. The PFD's input gates (`set_up`, `set_dn`) never reached mid-rail over a DC sweep of ref or fb. The output stayed near 2.5 mV from 0 V to vdd.
2. With every stage of the PFD path in one deck, the sweep of the pump's down-switch driver (`xcp.gd`) logged "singular matrix" on the thermal node of its load, the 16-fin down switch, and gave about -4800 V at the first point.
3. At ss_cold the same stage alone gave -2400 V at the first sweep point, without a logged error.
4. At ss_cold the ring deck with the prescaler as a load on ck found an operating point of not-a-number and stopped with "timestep too small" on `xiref.dio`.

A fifth effect moved a figure rather than stopping a run. The open loop filter at rc code 8 sat at 0.332 V instead of 0.365 V behind a 10 Mohm noiseless resistor, so about 3 nA leaks from the filter at tt.

## 2. Cause

The PFD's input gates are precharged nodes. While ref is low the pull-up is off as well, so no input level holds them at mid-rail. The down-switch load conducts between two held levels, and its unused thermal node has no defined solution without a shunt. The prescaler's TSPC nodes float when ck stands still, which the oscillator bench's source stepping does not resolve at ss_cold. The filter's leakage grows with vctrl, so one correction of the source behind the resistor does not reach the level.

## 3. Fix

The fixes below are in the noise sources module. No circuit was changed.

| Failure | Fix |
|---|---|
| precharged input gates | held at mid-rail through the 1 mohm sense resistor with the input at its transient level; the noise current is integrated over the discharge, taken as vdd / 2 over the slew |
| singular load in the combined deck | one deck a stage |
| ss_cold sweep of gd | `rshunt=1e12` in every stage deck, whose noise current is four orders below any device's |
| ss_cold ring deck | the prescaler's internal nodes start at zero through `.ic`, as the divider bench starts every node |
| filter level | secant steps on the source, up to four operating points, then a check within 2 mV |

## 4. Figures

The table gives the figures of one run of the module's main at tt on the schematics (band 3, vctrl 0.36485 V from the oscillator bench at tt, rc code 8, the code at nominal passives). The run took 60.3 CPU seconds. The pump's on-time is the overlap of up and dn at the second reference edge of a PFD and pump transient.

| Figure | Value |
|---|---|
| pump current PSD, 1 MHz | 1.03e-22 A²/Hz |
| pump current PSD, 100 MHz | 2.29e-22 A²/Hz |
| pump on-time | 35.8 ps |
| filter vctrl PSD, 1 MHz | 1.77e-17 V²/Hz |
| PFD jitter per edge | 154 fs |
| divider jitter per edge | 592 fs |
| reference path jitter per edge | 38.8 fs |
| pump switch drivers, per edge | 178 fs |
| level restore jitter per edge | 156 fs |
| output buffer jitter per edge | 226 fs |
| output rate | 7.515 GHz |

By arithmetic, the filter's PSD at 1 MHz is within 0.5 % of 4kTR of the designed 1.2 kohm shaped by C1 and C2, so the switches add little. A run at ss_cold (band 3, vctrl at vdd / 2, 5.07 GHz, code 8) also completed, at 68.3 CPU seconds.

The static stages hold their mid-rail point over the whole band from 1 kHz to 100 GHz, while a real edge passes it in a few picoseconds. These figures are therefore a first-order upper estimate of the per-edge jitter. The reference source itself is outside the IP and is not counted.
