# =============================================================================
# parameters.py    Plant parameters of the Stravik analog core
# =============================================================================

import json
import math
from pathlib import Path

import numpy as np

F_REF    = 312.5e6
T_REF    = 1 / F_REF
RC_BASE  = 0.64
RC_RATIO = 1.0575
TRIM_MID = 32

# Corner passive scales and supplies, as the specification's corners
CORNERS = {
    "tt":      {"vdd": 0.70,  "temp": 25,  "rscale": 1.0, "cscale": 1.0},
    "ss_cold": {"vdd": 0.665, "temp": -40, "rscale": 1.2, "cscale": 1.2},
    "ff_hot":  {"vdd": 0.735, "temp": 125, "rscale": 0.8, "cscale": 0.8},
}

# -----------------------------------------------------------------------------
# First-cut values
# -----------------------------------------------------------------------------
# Values of the plan and of the first transistor loop, used wherever a block
# function has not measured the quantity at the corner. The model bench prints
# each of them as not measured.

FIRST_CUT = {
    "icp_unit_a":          40e-6,      # pump current at k = 1, tt bias
    "pump_mismatch":       0.02,       # (Iup - Idn) / Icp, top of the plan's window
    "pfd_reset_s":         40e-12,
    "r_ohm":               1.2e3,      # filter R at k = 1, before rscale
    "c1_f":                102e-12,
    "c2_f":                5.6e-12,
    "regulator_pole_hz":   200e6,
    "band_tau_s":          3 * T_REF / 7,
    "dac_step_down_v":     None,       # 0.2 VDD below vmid over 63 codes
    "dac_tau_s":           20e-9 / math.log(140),
    "rc_code":             None,       # chosen from the passive scale by the trim rule
    "gain_cal_v_per_s":    0.105e9,
    "gain_mon_v_per_s":    1.0e9,
    "integrator_swing_v":  0.25,
    "detector_offset":     0.0,        # fraction of period at the divider latency
    "detector_offset_per_s": 0.0,      # change of that offset with latency
    "comparator_sigma_v":  3.7e-3,
    "trim_step_v":         6 * 3.7e-3 / 64,   # 64 codes over +-3 sigma
    "measure_mismatch_sigma": 0.003,   # main against replica pump, fraction of period
    "copy_latency_sigma_s": 2e-12,     # divider restart path against its copy
    "latency_s":           0.2e-9,     # ck edge to fb edge
    "theta_monitor":       1 / 57 * 1.0,
    "theta_band":          0.20,
    "rc_ramp_periods":     1,
    "residual_3sigma":     0.003,      # budget of the fine-preset decision after the offset trim
}


def rc_factor(code):
    if not 0 <= code <= 15 or int(code) != code:
        raise ValueError(f"rc code {code} is outside 0 to 15")
    return RC_BASE * RC_RATIO ** code


def first_cut_tuning(vdd, corner):
    """Tuning table f[band][point] (Hz) of the plan: about 20 % a code at band 0,
    1.7 /V of fractional gain, a corner spread of the first loop."""
    grid = np.linspace(0.2 * vdd, 0.8 * vdd, 7)
    top = {"tt": 11.0e9, "ss_cold": 8.6e9, "ff_hot": 13.5e9}[corner]
    bands = np.arange(16)
    at_vmid = top / (1 + 0.207 * bands)
    freq = at_vmid[:, None] * (1 + 1.7 * (grid[None, :] - vdd / 2))
    return grid, freq


def assemble(corner, measured=None, generator="model/parameters.py first cut", setting=None):
    """Plant parameters at a corner from measured values over the first cut.

    measured: dict of FIRST_CUT keys (and "tuning_v", "tuning_hz", "sign_map")
    that block benches measured at this corner. setting: vdd, rscale and
    cscale of the run, where they differ from the corner's own."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    measured = dict(measured or {})
    setting = dict(CORNERS[corner], **(setting or {}))
    vdd = setting["vdd"]
    values = dict(FIRST_CUT)
    values["dac_step_down_v"] = (0.5 - 0.2) * vdd / 63
    values["icp_unit_a"] = FIRST_CUT["icp_unit_a"] / setting["rscale"]
    values["dac_step_up_v"] = (0.8 - 0.5) * vdd / 63
    values.update({key: value for key, value in measured.items() if key in FIRST_CUT or key == "dac_step_up_v"})
    if "tuning_v" in measured:
        grid, freq = np.asarray(measured["tuning_v"]), np.asarray(measured["tuning_hz"])
    else:
        grid, freq = first_cut_tuning(vdd, corner)
    unmeasured = sorted(key for key in FIRST_CUT if key not in measured and key != "rc_code")
    if "tuning_v" not in measured:
        unmeasured.append("tuning")
    return {
        "generator": generator,
        "corner": corner,
        "vdd": vdd,
        "f_ref": F_REF,
        "rscale": setting["rscale"],
        "cscale": setting["cscale"],
        **values,
        "tuning_v": [float(v) for v in grid],
        "tuning_hz": [[float(f) for f in row] for row in freq],
        "sign_map": measured.get("sign_map", []),
        "not_measured": unmeasured,
    }


def save(params, path):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


def load(path):
    params = json.loads(Path(path).read_text())
    missing = [key for key in FIRST_CUT if key not in params]
    for key in ("vdd", "f_ref", "rscale", "cscale", "tuning_v", "tuning_hz", "dac_step_up_v"):
        if key not in params:
            missing.append(key)
    if missing:
        raise ValueError(f"{path}: plant parameters missing: {' '.join(missing)}")
    return params


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------
# Largest difference at which a committed table still stands for a fresh one,
# by key: a share of the fresh value, an absolute value in the key's unit, or
# exact. A repeated run on this machine gives the same table, so each
# tolerance is set well below the change that moves a model row. Tuning
# tolerances apply to every point of the table.

TOLERANCE = {
    "corner":                 ("exact",    None),
    "vdd":                    ("absolute", 1e-6),
    "f_ref":                  ("relative", 1e-9),
    "rscale":                 ("absolute", 1e-9),
    "cscale":                 ("absolute", 1e-9),
    "icp_unit_a":             ("relative", 0.01),
    "pump_mismatch":          ("absolute", 0.002),
    "pfd_reset_s":            ("absolute", 1e-12),
    "r_ohm":                  ("relative", 0.01),
    "c1_f":                   ("relative", 0.01),
    "c2_f":                   ("relative", 0.01),
    "regulator_pole_hz":      ("relative", 0.05),
    "band_tau_s":             ("relative", 0.05),
    "dac_step_down_v":        ("relative", 0.01),
    "dac_step_up_v":          ("relative", 0.01),
    "dac_tau_s":              ("relative", 0.05),
    "rc_code":                ("exact",    None),
    "gain_cal_v_per_s":       ("relative", 0.02),
    "gain_mon_v_per_s":       ("relative", 0.02),
    "integrator_swing_v":     ("absolute", 1e-3),
    "detector_offset":        ("absolute", 2e-4),
    "detector_offset_per_s":  ("absolute", 2e6),
    "comparator_sigma_v":     ("absolute", 0.1e-3),
    "trim_step_v":            ("relative", 0.02),
    "measure_mismatch_sigma": ("absolute", 2e-4),
    "copy_latency_sigma_s":   ("absolute", 0.5e-12),
    "latency_s":              ("absolute", 2e-12),
    "theta_monitor":          ("absolute", 1e-4),
    "theta_band":             ("absolute", 1e-4),
    "rc_ramp_periods":        ("exact",    None),
    "residual_3sigma":        ("absolute", 2e-4),
    "tuning_v":               ("absolute", 0.1e-3),
    "tuning_hz":              ("relative", 1e-3),
    "sign_map":               ("exact",    None),
    "not_measured":           ("exact",    None),
}

UNCOMPARED = ("generator",)


def value_difference(key, fresh, committed):
    """Why two values of one key differ past its tolerance, or None."""
    kind, tolerance = TOLERANCE[key]
    if kind == "exact":
        return None if fresh == committed else f"{key}: {committed!r} committed, {fresh!r} fresh (exact)"
    try:
        new = np.asarray(fresh, float)
        old = np.asarray(committed, float)
    except (TypeError, ValueError):
        return f"{key}: {committed!r} committed, {fresh!r} fresh, not numbers"
    if new.shape != old.shape:
        return f"{key}: shape {old.shape} committed, {new.shape} fresh"
    if new.size == 0 or not (np.all(np.isfinite(new)) and np.all(np.isfinite(old))):
        return f"{key}: a value is missing or not finite"
    excess = np.abs(new - old)
    if kind == "relative":
        excess = excess / np.maximum(np.abs(new), np.finfo(float).tiny)
    worst = int(np.argmax(excess))
    if excess.flat[worst] <= tolerance:
        return None
    where = "" if new.ndim == 0 else f" at {tuple(int(i) for i in np.unravel_index(worst, new.shape))}"
    unit = " of the fresh value" if kind == "relative" else ""
    return (f"{key}{where}: {old.flat[worst]:.6g} committed, {new.flat[worst]:.6g} fresh, "
            f"{kind} tolerance {tolerance:g}{unit}")


def table_differences(fresh, path):
    """Lines naming every parameter in which the table at path differs from fresh
    past its tolerance; a missing or garbled table is one line."""
    try:
        committed = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        return [f"{Path(path).name} cannot be read: {error}"]
    if not isinstance(committed, dict):
        return [f"{Path(path).name} is not a table of parameters"]
    lines = []
    for key in sorted(set(fresh) | set(committed)):
        if key in UNCOMPARED:
            continue
        if key not in TOLERANCE:
            lines.append(f"{key}: no tolerance is stated for it")
        elif key not in committed:
            lines.append(f"{key}: missing from the committed table")
        elif key not in fresh:
            lines.append(f"{key}: in the committed table only")
        else:
            line = value_difference(key, fresh[key], committed[key])
            if line:
                lines.append(line)
    return lines
