# Settling at the measured offset residual

**Seen.** The model bench now forces the fine preset's decision to the
three-sigma residual of its own offset seed run, in place of the 0.3 %
budget. The bench was run at every corner (`signoff sim
signoff/stravik.toml model --corner C`, schematic and model, run folders
/work/runs/model/C). The seed run gave 5.23, 4.11 and 3.27 % of period at
ss_cold, tt and ff_hot, and the logic's own sequence at every N with the
residual at plus and minus that value gave the figures below, beside those
of the clean-clone CI run of 330a015 at the 0.3 % budget. Bandwidth and
phase margin take Kvco from the settled oscillator runs in the new runs and
from the tuning cubic in 330a015.

| Figure | ss_cold, 0.3 % | ss_cold, 5.23 % | tt, 0.3 % | tt, 4.11 % | ff_hot, 0.3 % | ff_hot, 3.27 % | Limit |
|---|---|---|---|---|---|---|---|
| settle_ns (worst N) | 998.4 (23) | 1401.6 (22) | 819.2 (17) | 988.8 (20) | 838.4 (24) | 979.2 (21) | at most 1000 |
| pm_min_deg | 57.5 | 54.86 | 59.4 | 59.26 | 59.0 | 58.99 | at least 55 |
| bw_min_mhz | 5.24 | 4.11 | 6.71 | 6.35 | 5.92 | 5.90 | at least 4 |
| bw_max_mhz | 7.09 | 6.65 | 7.27 | 6.83 | 6.26 | 6.10 | at most 9 |
| cal_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

At tt and ff_hot every row of the model is met at the measured residual,
with the settle row 11.2 and 20.8 ns inside its limit (tt N = 20, residual
at +3 sigma, band 3 at 0.263 V; ff_hot N = 21 at -3 sigma). At ss_cold the worst case is N = 22 with the residual at
+3 sigma, where the decisions read the oscillator slower than it is. The
band search then ends in band 0, the faster band, in place of band 1, and
the loop locks at 0.211 V, near the bottom of the control window, where Kvco is 8.36 GHz/V (settled
oscillator runs), the bandwidth 4.11 MHz and the phase margin 54.9 degrees.
The same happens at N = 18 (band 1 at 0.213 V, 1334.4 ns, 4.26 MHz,
55.3 degrees). N = 23 at +3 sigma (1059.2 ns) and N = 24 with
either sign (1020.8 and 1017.6 ns) also settle late. The other 13 of the 18
cases settle within 1000 ns.

**Cause.** A residual of several percent moves the search into the faster
band whenever the target lies near a band edge, and the loop then locks in
the bend at the bottom of that band's curve, where the gain is low. The
residual itself comes from the up/down mismatch of the measure pumps (design
note on the measure pump's calibration matching), which the offset trim
cannot reach.

**Fix.** None in the model. The settle and phase margin rows stay unmet until
the residual of the seed run meets its 0.3 % row, which needs the swapped
comparisons and the pump bias of the revised frequency comparison.
