# Committed plant tables against the model bench

**Seen.** The loop bench takes its start codes and its linear model from the
committed plant tables (`model/plant_CORNER.json`), and the logic bench
closes its loops around them. Nothing compared those tables with the plant
that the model bench fits from the block benches, and an earlier agreement
figure was computed against tables that still held C1 at 133 pF (design note
on the model agreement against a plant table with the old C1).

**Cause.** The tables are written only by `make plant`. A change to a block,
a bench or the model leaves them as they were until someone runs it.

**Fix.** The model bench compares its fresh table with the committed one of
its corner after it has printed its figures. It prints every parameter that
differs by more than its tolerance and exits non-zero, so every model row
fails on a stale table. A missing or unreadable table, a key in one table
only and a key with no stated tolerance fail the same way. `make plant`
still takes the fresh table whenever the bench printed `cpu_minutes`. Only
`generator` is not compared.

The tolerances below are set well under the change that moves a model row.
A repeated run on this machine gives the same table, so they only need to
pass numerical noise. A relative tolerance is a share of the fresh value.
The tuning tolerances hold at every point of the table.

| Parameter | Tolerance |
|---|---|
| `corner`, `rc_code`, `rc_ramp_periods`, `sign_map`, `not_measured` | exact |
| `vdd` | 1 uV |
| `rscale`, `cscale` | 1e-9 |
| `f_ref`, `theta_monitor`, `theta_band` | 1e-9, 1e-6, 1e-6 relative |
| `icp_unit_a`, `r_ohm`, `c1_f`, `c2_f` | 1 % |
| `dac_step_down_v`, `dac_step_up_v` | 1 % |
| `regulator_pole_hz`, `band_tau_s`, `dac_tau_s` | 5 % |
| `gain_cal_v_per_s`, `gain_mon_v_per_s`, `trim_step_v` | 2 % |
| `pump_mismatch` | 0.2 % of Icp |
| `pfd_reset_s` | 1 ps |
| `latency_s` | 2 ps |
| `copy_latency_sigma_s` | 0.5 ps |
| `integrator_swing_v` | 1 mV |
| `comparator_sigma_v` | 0.1 mV |
| `detector_offset`, `measure_mismatch_sigma`, `residual_3sigma` | 0.02 % of period |
| `detector_offset_per_s` | 2e6 /s (0.02 % of period over 100 ps of latency) |
| `tuning_v` | 0.1 mV a point |
| `tuning_hz` | 0.1 % a point |

The committed tables of today differ from the model bench, because the
bench now takes the residual, the comparator's sigma and the trim step from
the offset seed run. At ss_cold (run folder /work/runs/model/ss_cold,
schematic) the bench failed on exactly those four entries: `residual_3sigma`
(0.003 committed, 0.0523 fresh), `comparator_sigma_v` (3.70 and 2.87 mV),
`trim_step_v` (0.347 and 0.275 mV) and `not_measured`. Every other entry,
the tuning table included, agreed within its tolerance. At tt and ff_hot
(/work/runs/model/tt and ff_hot) the same four entries differed, and
nothing else. The trim step differed by 2.6 % at tt (0.347 and 0.356 mV)
and by 26 % at ff_hot (0.469 mV). The tables must be
regenerated with `make plant` once the bench changes that feed them are in
the tree.
