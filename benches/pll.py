#!/usr/bin/env python3
# =============================================================================
# pll.py    Block fits, phase-domain model and loop runs
# =============================================================================

import importlib
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import ldo
import ngspice
import osc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loopgain    # noqa: E402
import parameters  # noqa: E402
import plant      # noqa: E402
import sequence    # noqa: E402

N_RANGE     = range(16, 25)
DAC_SETTLE  = 1e-3            # preset DAC settling band, V
DIVIDER_N   = 24
DIVIDER_HZ  = 7.5e9
NOMINAL_RC  = 8               # rc code of k = 1


class FitError(ValueError):
    pass


def block(name):
    """The block bench's measure() where its module has one, else None."""
    try:
        module = importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name != name:
            raise
        return None
    return getattr(module, "measure", None)


def pick(result, names, what):
    for name in names:
        if name in result and result[name] is not None:
            return float(result[name])
    raise ngspice.SimulationError(f"{what}: none of {', '.join(names)} in {', '.join(sorted(result))}")


# -----------------------------------------------------------------------------
# Block measurements
# -----------------------------------------------------------------------------

def tuning(corner, measured, notes):
    grid, freq, _ = osc.tuning(corner)
    measured["tuning_v"] = [float(v) for v in grid]
    measured["tuning_hz"] = (np.asarray(freq) * 1e9).tolist()
    notes.append("tuning: osc.tuning, every band, 5 vctrl points")
    return grid, np.asarray(freq) * 1e9


def regulator(corner, grid, freq, measured, notes):
    vmid = corner.vdd / 2
    at_vmid = np.array([np.interp(vmid, grid, row) for row in freq])
    band = int(np.argmin(np.abs(at_vmid - DIVIDER_HZ)))
    result = ldo.measure(corner, band, vmid)
    measured["regulator_pole_hz"] = result["regulator_pole_hz"]
    notes.append(f"regulator: ldo.measure, control step at band {band}")
    return result


def pump(corner, measured, notes):
    function = block("pump")
    if function is None:
        raise ngspice.SimulationError("benches/pump.py has no measure(corner, code)")
    # The pump's own bench biases it from the current reference
    code = measured.get("rc_code", NOMINAL_RC)
    result = function(corner, code)
    k = parameters.rc_factor(code)
    measured["icp_unit_a"] = pick(result, ("up_current", "icp_a"), "pump.measure") / k
    measured["pump_mismatch"] = pick(result, ("mismatch_pct",), "pump.measure") / 100
    measured["r_ohm"] = pick(result, ("resistance", "r_ohm"), "pump.measure") * k / corner.params["rscale"]
    notes.append(f"pump: pump.measure at rc code {code}")


def capacitors(corner, measured, notes):
    """C1 and C2 of the filter as drawn, read from the netlist."""
    text = corner.netlist.read_text()
    inside, values = False, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lf"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper() in ("C1", "C2"):
            expression = " ".join(words[3:]).strip("{}' ")
            values[words[0].upper()] = spice_number(expression.split("*")[0].strip())
    if set(values) != {"C1", "C2"}:
        raise ngspice.SimulationError("the lf subcircuit has no C1 and C2 in the netlist")
    measured["c1_f"], measured["c2_f"] = values["C1"], values["C2"]
    notes.append("filter capacitors: read from the netlist")


def spice_number(text):
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text and text[-1] in suffix:
        return float(text[:-1]) * suffix[text[-1]]
    return float(text)


def preset(corner, measured, notes):
    function = block("preset")
    if function is None:
        raise ngspice.SimulationError("benches/preset.py has no measure(corner)")
    result = function(corner)
    measured["dac_step_down_v"] = pick(result, ("step_down_v",), "preset.measure")
    measured["dac_step_up_v"] = pick(result, ("step_up_v",), "preset.measure")
    settle = pick(result, ("settle_ns",), "preset.measure") * 1e-9
    span = 63 * measured["dac_step_down_v"]
    measured["dac_tau_s"] = settle / math.log(span / DAC_SETTLE)
    notes.append("preset DAC: preset.measure")


def rc_trim(corner, measured, notes):
    function = block("rctrim")
    if function is None:
        return None
    result = function(corner)
    measured["rc_code"] = int(pick(result, ("code",), "rctrim.measure"))
    notes.append("rc trim: rctrim.measure")
    return result


def detector(corner, measured, notes):
    import detector as bench
    period = parameters.T_REF
    function = getattr(bench, "measure", None)
    if function is not None:
        result = function(corner)
        gain = pick(result, ("gain_mv_per_pct",), "detector.measure") * 1e-3 * 100
        least = pick(result, ("offset_pct_least_latency",), "detector.measure") / 100
        greatest = pick(result, ("offset_pct_greatest_latency",), "detector.measure") / 100
        latencies = bench.LATENCIES
        measured["sign_map"] = [[float(error), int(bit)] for (error, latency), bit in result["sign_map"].items()
                                if bit is not None and latency == latencies[-1]]
        notes.append("detector: detector.measure")
    else:
        # +-1 % at the least latency only, for the gain and the offset
        cases = [bench.run_case(corner, index, error, bench.LATENCIES[0])
                 for index, error in enumerate((+0.01, -0.01))]
        slope, least = bench.gain_and_offset(cases, bench.LATENCIES[0])
        gain, greatest, latencies = -slope, least, (bench.LATENCIES[0], bench.LATENCIES[0])
        notes.append("detector: detector.run_case at +-1 %, least latency")
    # The bench gives the error at which vm - vr crosses zero; the plant's
    # offset is the error that the detector adds, so the sign turns.
    measured["gain_cal_v_per_s"] = gain / period
    measured["detector_offset"] = -least
    span = latencies[-1] - latencies[0]
    measured["detector_offset_per_s"] = -(greatest - least) / span if span > 0 else 0.0


def divider(corner, measured, notes):
    import divider as bench
    function = getattr(bench, "measure", None)
    if function is not None:
        result = function(corner)
        low = pick(result, ("latency_min_s",), "divider.measure")
        high = pick(result, ("latency_max_s",), "divider.measure")
        notes.append("divider: divider.measure")
    else:
        run = bench.run_divider(corner, DIVIDER_N, DIVIDER_HZ, 0.3)
        low, high = float(np.min(run["latency"])), float(np.max(run["latency"]))
        notes.append(f"divider: divider.run_divider at N = {DIVIDER_N}, {DIVIDER_HZ / 1e9:g} GHz")
    measured["latency_s"] = 0.5 * (low + high)
    return low, high


def measure_blocks(corner):
    measured, notes = {}, []
    grid, freq = tuning(corner, measured, notes)
    regulation = regulator(corner, grid, freq, measured, notes)
    rc_trim(corner, measured, notes)
    pump(corner, measured, notes)
    capacitors(corner, measured, notes)
    preset(corner, measured, notes)
    detector(corner, measured, notes)
    divider(corner, measured, notes)
    return measured, notes, regulation


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------

def loop_at(params, rc, band, vctrl, n, regulation=None):
    """Linear loop at a calibrated point: Kvco is the band's slope at vctrl."""
    curve = plant.Tuning(params["tuning_v"], params["tuning_hz"])
    k = parameters.rc_factor(rc)
    natural, damping = params["regulator_pole_hz"], None
    if regulation is not None:
        natural, damping = regulation["regulator_natural_hz"], regulation["regulator_damping"]
    return loopgain.Loop(
        icp=params["icp_unit_a"] * k,
        r=params["r_ohm"] * params["rscale"] / k,
        c1=params["c1_f"] * params["cscale"],
        c2=params["c2_f"] * params["cscale"],
        kvco=float(curve.gain(band, vctrl)),
        n=n, f_reg=natural, reg_damping=damping, f_ref=params["f_ref"])


def logic_settle(params, sign, folder):
    """Calibration and settling by the logic's own bench at every N, with the
    residual forced to sign * 3 sigma; None where that bench is not in the tree."""
    runner = ROOT / "tb" / "run.py"
    if not runner.is_file():
        return None
    tag = "plus" if sign > 0 else "minus"
    table = Path(folder) / f"plant_{tag}.json"
    parameters.save(dict(params, residual=sign * params["residual_3sigma"]), table)
    out = Path(folder) / f"settle_{tag}.json"
    command = [sys.executable, str(runner), "settle", "--plant", str(table),
               "--n", ",".join(str(n) for n in N_RANGE), "--out", str(out),
               "--dir", str(Path(folder) / f"logic_{tag}")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise ngspice.SimulationError(f"tb/run.py settle failed: {(done.stdout + done.stderr).strip()[-400:]}")
    runs = json.loads(out.read_text()).get("runs", {})
    missing = [n for n in N_RANGE if str(n) not in runs]
    if missing:
        raise ngspice.SimulationError(f"tb/run.py settle gave no result at N = {missing}")
    return {n: runs[str(n)] for n in N_RANGE}


def logic_figures(params, folder):
    """Worst settling and the failed calibrations of the logic's own sequence."""
    results = [logic_settle(params, sign, folder) for sign in (+1, -1)]
    if any(result is None for result in results):
        return None
    settle, failures = 0.0, 0
    for result in results:
        for n, run in result.items():
            vctrl = run.get("vctrl")
            failed = bool(run.get("cal_fail")) or run.get("settle_ns") is None or vctrl is None \
                or not 0.2 * params["vdd"] <= vctrl <= 0.8 * params["vdd"]
            failures += failed
            if run.get("settle_ns") is None:
                settle = float("inf")
            else:
                settle = max(settle, float(run["settle_ns"]))
    return {"settle_ns": settle, "cal_failures": failures}


def cases(params, seed):
    """Calibration and settling at every N, residual at +-3 sigma."""
    results = []
    for n in N_RANGE:
        for sign in (+1, -1):
            residual = sign * params["residual_3sigma"]
            result, _ = sequence.calibrate(params, n, seed=seed, residual=residual)
            results.append((n, sign, result))
    return results


def worst(values, key):
    """Entry of values (dicts) with the greatest key; a missing value fails."""
    if not values:
        raise FitError("no cases")
    for value in values:
        if value.get(key) is None or not np.isfinite(value[key]):
            raise FitError(f"case {value} has no {key}")
    return max(values, key=lambda value: value[key])


def calibration_failed(result, vdd):
    if result.cal_fail or result.settle is None:
        return True
    return not 0.2 * vdd <= result.vctrl <= 0.8 * vdd


def model_figures(params, regulation, seed, log):
    vdd = params["vdd"]
    results = cases(params, seed)
    rows, failures = [], 0
    for n, sign, result in results:
        failed = calibration_failed(result, vdd)
        failures += failed
        row = {"n": n, "sign": sign, "band": result.band, "rc": result.rc, "fine": result.fine,
               "dir": result.direction, "trim": result.trim, "vctrl": result.vctrl, "failed": failed}
        if not result.cal_fail:
            loop = loop_at(params, result.rc, result.band, result.vctrl, n, regulation)
            cross, margin, bandwidth = loopgain.margins(loop)
            row |= {"kvco": loop.kvco, "cross": cross, "pm": margin, "bw": bandwidth,
                    "settle": float("inf") if result.settle is None else result.settle}
        rows.append(row)
        log(f"# N = {n} residual {sign:+d}: band {result.band} rc {result.rc} trim {result.trim} "
            f"fine {result.fine} dir {result.direction} vctrl {result.vctrl:.4f} V "
            + (f"Kvco {row['kvco'] / 1e9:.2f} GHz/V bw {row['bw'] / 1e6:.2f} MHz pm {row['pm']:.1f} deg "
               f"settle {row['settle'] * 1e9:.0f} ns" if "bw" in row else "calibration failed"))
    closed = [row for row in rows if "bw" in row]
    if not closed:
        raise FitError("calibration failed at every N")
    figures = {
        "bw_min_mhz": min(row["bw"] for row in closed) / 1e6,
        "bw_max_mhz": max(row["bw"] for row in closed) / 1e6,
        "pm_min_deg": min(row["pm"] for row in closed),
        "cal_failures": failures,
        "kvco_min_ghz_per_v": min(row["kvco"] for row in closed) / 1e9,
        "kvco_max_ghz_per_v": max(row["kvco"] for row in closed) / 1e9,
    }
    slowest = worst(closed, "settle")
    figures["settle_worst_n"] = slowest["n"]
    figures["settle_ns"] = slowest["settle"] * 1e9
    return figures, rows


def calibration_for(rows, n):
    """Codes that the model's calibration finds at N, residual +3 sigma."""
    row = next(row for row in rows if row["n"] == n and row["sign"] == +1)
    return {key: row[key] for key in ("band", "rc", "fine", "dir", "trim", "vctrl")} | {
        "source": "model calibration"}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def log(text):
    print(text, file=sys.stderr)


def main(mode):
    corner = ngspice.corner()
    if corner.name not in parameters.CORNERS:
        raise ngspice.SimulationError(f"no passive scale for corner {corner.name}")
    measured, notes, regulation = measure_blocks(corner)
    setting = {"vdd": corner.vdd, "rscale": corner.params["rscale"], "cscale": corner.params["cscale"]}
    params = parameters.assemble(corner.name, measured, setting=setting,
                                 generator=f"benches/pll.py model at {corner.name} (make plant)")
    parameters.save(params, corner.folder / "plant.json")
    for note in notes:
        log(f"# measured {note}")
    for key in params["not_measured"]:
        value = params.get(key, "the plan's tuning")
        print(f"not measured: {key} = {value} (first-cut value)")

    figures, rows = model_figures(params, regulation, int(os.environ.get("SIGNOFF_SEED") or 1), log)
    logic = logic_figures(params, corner.folder)
    if logic is None:
        print("settle_ns and cal_failures from the model's own Python sequence (model/sequence.py); "
              "the logic's bench is not in this tree")
    else:
        print("settle_ns and cal_failures from the logic's own sequence (tb/run.py settle)")
        figures.update(logic)
    if not np.isfinite(figures["settle_ns"]):
        print("settle_ns: a run did not settle within its record; printed as the model's run "
              f"length, {sequence.RUN_PERIODS} periods, which is a lower bound")
        figures["settle_ns"] = sequence.RUN_PERIODS * parameters.T_REF * 1e9
    figures["regulator_pole_mhz"] = regulation["regulator_pole_hz"] / 1e6
    figures["regulator_damping"] = regulation["regulator_damping"]
    figures["regulator_gain"] = regulation["regulator_gain"]
    ngspice.report(figures)

    if mode == "loop":
        import tworun
        if not hasattr(tworun, "run"):
            raise ngspice.SimulationError("benches/tworun.py has no run(corner, fitted, calibration)")
        calibration = calibration_for(rows, DIVIDER_N)
        fitted = dict(params, kvco=next(row["kvco"] for row in rows if row["n"] == DIVIDER_N and "kvco" in row))
        if hasattr(tworun, "fit"):
            fitted |= tworun.fit(corner, calibration)
        results = tworun.run(corner, fitted, calibration)
        ngspice.report({key: value for key, value in results.items() if np.isfinite(value)})
        missing = sorted(key for key, value in results.items() if not np.isfinite(value))
        if missing:
            print("not measured: " + " ".join(missing))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit("usage: pll.py model|loop")
    try:
        main(sys.argv[1])
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"pll {sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
