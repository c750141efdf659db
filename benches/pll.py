#!/usr/bin/env python3
# =============================================================================
# pll.py    Block fits and phase-domain model bench
# =============================================================================

import concurrent.futures
import dataclasses
import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import detector as detector_bench
import divider as divider_bench
import jitter as jitter_bench
import ldo
import ngspice
import offset as offset_bench
import osc
import preset as preset_bench
import pump as pump_bench
import rctrim
import tworun

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loopgain    # noqa: E402
import parameters  # noqa: E402
import plant      # noqa: E402
import sequence    # noqa: E402


def lane_count(text):
    """ngspice runs side by side, from PLL_JOBS."""
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise ValueError(f"PLL_JOBS={text!r} is not a count of one or more")
    return count


N_RANGE       = range(16, 25)
JOBS          = lane_count(os.environ.get("PLL_JOBS", "2"))
DAC_SETTLE    = 1e-3                  # preset DAC settling band, V
DIVIDER_RUNS  = ((24, 7.5e9),)        # N and rate of the latency runs
TARGET_HZ     = 7.5e9
NOMINAL_RC    = 8                     # rc code of k = 1

# Preset DAC runs: levels of the codes the fit reads, and the MSB steps
PRESET_CODES  = (0, preset_bench.MSB, preset_bench.FULL)
PRESET_STEPS  = ((0, preset_bench.MSB), (0, 0), (1, preset_bench.MSB), (1, 0))
PRESET_DWELL  = 6e-9                  # each level, DAC unloaded
PRESET_WINDOW = 8 * parameters.T_REF  # each MSB step at most, the logic's wait
PRESET_FIRST  = 20e-9                 # each MSB step in the first run
PRESET_LEAD   = 5e-9

# Figures of the seed run that the plant takes or the bench must print
SEED_FIGURES  = ("residual_3sigma_pct", "offset_sigma_mv", "trim_step_mv", "trim_step_pct",
                 "trim_failures", "seeds")
SAME_POINT    = 1e-3                  # vctrl of two calibrations that share their Kvco runs, V
JITTER_CORNERS = ("tt",)              # corners of the jitter row


class FitError(ValueError):
    pass


def pick(result, names, what):
    for name in names:
        if name in result and result[name] is not None:
            return float(result[name])
    raise ngspice.SimulationError(f"{what}: none of {', '.join(names)} in {', '.join(sorted(result))}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# -----------------------------------------------------------------------------
# Oscillator and regulator
# -----------------------------------------------------------------------------

def tuning(corner, measured, notes):
    grid, freq, power = osc.tuning(corner)
    measured["tuning_v"] = [float(v) for v in grid]
    measured["tuning_hz"] = (np.asarray(freq) * 1e9).tolist()
    notes.append("tuning: osc.tuning, every band, 5 vctrl points")
    return np.asarray(grid, float), np.asarray(freq, float) * 1e9, power


def nearest_band(grid, freq, vctrl, target):
    """Band whose frequency at vctrl lies nearest the target."""
    grid, freq = np.asarray(grid, float), np.asarray(freq, float)
    if freq.ndim != 2 or freq.shape[1] != grid.size or not np.all(np.isfinite(freq)):
        raise FitError(f"tuning table of shape {freq.shape} does not fit {grid.size} vctrl points")
    at = np.array([np.interp(vctrl, grid, row) for row in freq])
    return int(np.argmin(np.abs(at - target)))


def regulated_voltage(grid, power, band, vctrl):
    """vreg (V) of a band at vctrl, between the tuning run's grid points."""
    try:
        values = [power[(band, index)][0] for index in range(len(grid))]
    except KeyError:
        raise FitError(f"the tuning run has no vreg for band {band}") from None
    if not np.all(np.isfinite(values)) or min(values) <= 0:
        raise FitError(f"vreg of band {band} is not a voltage: {values}")
    return float(np.interp(vctrl, grid, values))


def regulator(corner, grid, freq, measured, notes):
    vmid = corner.vdd / 2
    band = nearest_band(grid, freq, vmid, TARGET_HZ)
    result = ldo.measure(corner, band, vmid)
    measured["regulator_pole_hz"] = result["regulator_pole_hz"]
    notes.append(f"regulator: ldo.measure, control step at band {band}")
    return result


# -----------------------------------------------------------------------------
# Trim, pump and filter
# -----------------------------------------------------------------------------

def rc_trim(corner, measured, notes):
    result = rctrim.measure(corner)
    measured["rc_code"] = int(pick(result, ("code",), "rctrim.measure"))
    notes.append("rc trim: rctrim.measure")
    return result


def pump(corner, measured, notes):
    # The pump's own bench biases it from the current reference
    code = measured.get("rc_code", NOMINAL_RC)
    result = pump_bench.measure(corner, code)
    k = parameters.rc_factor(code)
    measured["icp_unit_a"] = pick(result, ("up_current", "icp_a"), "pump.measure") / k
    measured["pump_mismatch"] = pick(result, ("mismatch_pct",), "pump.measure") / 100
    measured["r_ohm"] = pick(result, ("resistance", "r_ohm"), "pump.measure") * k / corner.params["rscale"]
    measured["pfd_reset_s"] = pick(result, ("reset_ps",), "pump.measure") * 1e-12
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


# -----------------------------------------------------------------------------
# Preset DAC
# -----------------------------------------------------------------------------
# The fit reads the LSB of each direction and the MSB step's settling into the
# filter, so only codes 0, 32 and 63 and the MSB steps are simulated. The
# preset bench keeps the whole staircase, the full-scale steps and start-up.

def preset_logic(vdd, events):
    lines = ""
    for bit in range(6):
        level = preset_bench.pwl(vdd, events, lambda e, b=bit: preset_bench.code_bits(e[2])[b])
        lines += f"vf{bit} f{bit}_drv 0 {level}\nrf{bit} f{bit}_drv f{bit} {preset_bench.R_LOGIC:g}\n"
    level = preset_bench.pwl(vdd, events, lambda e: e[1])
    return lines + f"vdir dir_drv 0 {level}\nrdir dir_drv dir {preset_bench.R_LOGIC:g}\n"


def preset_transient(corner, name, logic, stop, load, probes):
    step = preset_bench.MAX_STEP
    deck = (f"* preset DAC for the model: {name}, {corner.name}\n"
            + preset_bench.bench(corner, logic, load=load)
            + f".option method=trap\n.tran {step:g} {stop:.6g} 0 {step:g}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nsave {probes}\nrun\n"
            f"wrdata {name}.txt {probes}\n.endc\n.end\n")
    folder = corner.folder / "preset"
    ngspice.run(deck, folder, name)
    return ngspice.table(folder / f"{name}.txt", stop=stop)


def preset_levels(corner):
    """vpre at codes 0, 32 and 63 in each direction, the DAC unloaded."""
    events, reads, at = [], [], 0.0
    for direction in (0, 1):
        for code in PRESET_CODES:
            events.append((at, direction, code))
            at += PRESET_DWELL
            reads.append(((direction, code), at - 2 * preset_bench.EDGE))
    data = preset_transient(corner, "levels", preset_logic(corner.vdd, events),
                            at, False, "v(vpre)")
    return {key: float(np.interp(when, data["time"], data["v(vpre)"])) for key, when in reads}


def preset_steps(corner, levels, lsb):
    """Settling time of each MSB step on C1 and vctrl, within half an LSB.

    The steps get PRESET_FIRST each first, and the logic's whole wait when a
    step settles later than the preset bench's guard before its window ends,
    or not at all."""
    return preset_bench.shorter_first(
        lambda window: preset_step_run(corner, levels, lsb, window), PRESET_FIRST, PRESET_WINDOW,
        lambda steps: preset_bench.settled_early([time for *_, time in steps], PRESET_FIRST))


def preset_step_events(window):
    events, at = [(0.0, 0, 0)], PRESET_LEAD
    for direction, code in PRESET_STEPS:
        if direction != events[-1][1]:
            # the direction changes at code 0, as in the preset bench
            events.append((at - preset_bench.TURN, direction, 0))
        events.append((at, direction, code))
        at += window
    return events, at


def preset_step_run(corner, levels, lsb, window):
    events, stop = preset_step_events(window)
    data = preset_transient(corner, f"steps_{window * 1e9:.0f}ns", preset_logic(corner.vdd, events),
                            stop, True, "v(xlf.c1top) v(vctrl)")
    return preset_bench.step_times(data, events, levels, lsb, stop)


def preset_fit(levels, steps):
    """LSB of each direction and the DAC's time constant from the MSB settling."""
    full, msb = preset_bench.FULL, preset_bench.MSB
    try:
        down = (levels[(0, 0)] - levels[(0, full)]) / full
        up = (levels[(1, full)] - levels[(1, 0)]) / full
    except KeyError as missing:
        raise FitError(f"preset level {missing} was not measured") from None
    if not (np.isfinite(down) and np.isfinite(up)) or down <= 0 or up <= 0:
        raise FitError(f"preset span runs the wrong way: {down * 1e3:.3f} mV down, {up * 1e3:.3f} mV up")
    msb_steps = [(direction, time) for direction, first, last, time in steps if {first, last} == {0, msb}]
    times = [time for _, time in msb_steps]
    if {direction for direction, _ in msb_steps} != {0, 1} \
            or not all(np.isfinite(time) and time >= 0 for time in times):
        raise FitError(f"MSB settling needs a step in each direction, got {msb_steps}")
    settle = max(times)
    span = full * down
    if span <= DAC_SETTLE or settle <= 0:
        raise FitError(f"preset settling {settle * 1e9:.3f} ns over {span * 1e3:.1f} mV has no time constant")
    return {"dac_step_down_v": down, "dac_step_up_v": up,
            "dac_tau_s": settle / math.log(span / DAC_SETTLE), "settle_s": settle}


def preset(corner, measured, notes):
    try:
        levels = preset_levels(corner)
        lsb = {0: (levels[(0, 0)] - levels[(0, preset_bench.FULL)]) / preset_bench.FULL,
               1: (levels[(1, preset_bench.FULL)] - levels[(1, 0)]) / preset_bench.FULL}
        if min(lsb.values()) <= 0:
            raise FitError(f"preset span runs the wrong way: {lsb}")
        fit = preset_fit(levels, preset_steps(corner, levels, lsb))
    except ValueError as error:
        raise ngspice.SimulationError(f"preset DAC: {error}") from None
    for key in ("dac_step_down_v", "dac_step_up_v", "dac_tau_s"):
        measured[key] = fit[key]
    notes.append(f"preset DAC: codes 0, 32, 63 and the MSB steps, settling {fit['settle_s'] * 1e9:.2f} ns")


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------
# The fit reads the gain and offset at the least and greatest latency (the
# +-1 % cases), the sign map at the greatest latency, which is the one the
# plant's decisions use, and the threshold legs' shifts with the monitor's gain
# from the bench's threshold cases. The detector bench keeps the rest of the
# case table.

def detector_cases():
    least, greatest = detector_bench.LATENCIES[0], detector_bench.LATENCIES[-1]
    cases = [(error, greatest) for error in detector_bench.ERRORS + detector_bench.EXTREMES]
    return cases + [(error, least) for error in (+0.01, -0.01)]


def detector_runs():
    """(error, latency, mode, leg) of every detector run the model bench makes."""
    plain = [case + (detector_bench.MODE_CALIBRATION, None) for case in detector_cases()]
    return plain + detector_bench.threshold_cases()


def detector_fit(results, period=parameters.T_REF):
    """Gain (V/s), offset and its latency slope, and the sign map."""
    least, greatest = detector_bench.LATENCIES[0], detector_bench.LATENCIES[-1]
    try:
        slope, offset_least = detector_bench.gain_and_offset(results, least)
        _, offset_greatest = detector_bench.gain_and_offset(results, greatest)
        legs = detector_bench.thresholds(results)
    except ValueError as error:
        raise FitError(str(error)) from None
    plain = [result for result in results if detector_bench.plain(result)]
    wanted = {error for error, latency in detector_cases() if latency == greatest}
    found = {result["error"] for result in plain if result["latency"] == greatest}
    if wanted - found:
        raise FitError(f"sign map cases missing: {sorted(wanted - found)}")
    sign_map = [[float(result["error"]), int(result["bit"])] for result in plain
                if result["latency"] == greatest and result["bit"] is not None]
    # The bench gives the error at which vm - vr crosses zero; the plant's
    # offset is the error that the detector adds, so the sign turns.
    return {
        "gain_cal_v_per_s": -slope / period,
        "gain_mon_v_per_s": -legs["monitor_slope"] / period,
        "detector_offset": -offset_least,
        "detector_offset_per_s": -(offset_greatest - offset_least) / (greatest - least),
        "theta_band": legs["theta_band"],
        "theta_monitor": legs["theta_monitor"],
        "sign_map": sign_map,
    }


def detector_case(corner, index, error, latency, mode=detector_bench.MODE_CALIBRATION, leg=None):
    try:
        return detector_bench.run_case(corner, index, error, latency, mode, leg)
    except ValueError as failure:
        raise ngspice.SimulationError(f"detector case {error:+.2f} at {latency * 1e9:.2f} ns"
                                      f"{detector_bench.case_title(mode, leg)}: {failure}") from None


def detector_store(results, measured, notes):
    try:
        measured |= detector_fit(results)
    except FitError as error:
        raise ngspice.SimulationError(f"detector: {error}") from None
    undecided = sum(result["bit"] is None for result in results)
    notes.append(f"detector: detector.run_case, {len(results)} cases, {undecided} undecided")


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def divider_fit(runs):
    """ck edge to fb edge latency (s), the middle of its range over the runs."""
    if not runs:
        raise FitError("no divider runs")
    for run in runs:
        if not run.get("right"):
            raise FitError(f"the divider miscounts at N = {run.get('n')}, {run.get('rate', 0) / 1e9:.4g} GHz")
    latency = np.concatenate([np.atleast_1d(np.asarray(run["latency"], float)) for run in runs])
    if latency.size == 0 or not np.all(np.isfinite(latency)) or np.any(latency <= 0):
        raise FitError(f"divider latencies are not delays: {latency}")
    return 0.5 * (latency.min() + latency.max())


def divider(corner, grid, freq, power, measured, notes):
    vmid = corner.vdd / 2
    runs, where = [], []
    for index, (n, rate) in enumerate(DIVIDER_RUNS):
        band = nearest_band(grid, freq, vmid, rate)
        vreg = regulated_voltage(grid, power, band, vmid)
        runs.append(divider_bench.run_divider(corner, n, rate, divider_bench.golden(index), vreg,
                                              cap=divider_bench.LOCK_CAP))
        where.append(f"N = {n} {rate / 1e9:g} GHz, vreg {vreg:.3f} V of band {band} at vmid")
    try:
        measured["latency_s"] = divider_fit(runs)
    except FitError as error:
        raise ngspice.SimulationError(f"divider: {error}") from None
    notes.append("divider: divider.run_divider at " + "; ".join(where))


# -----------------------------------------------------------------------------
# Offset seed run
# -----------------------------------------------------------------------------

def seed_fit(figures):
    """Three-sigma residual, comparator sigma and trim step of the seed run, plant units."""
    missing = [name for name in SEED_FIGURES if name not in figures]
    if missing:
        raise FitError(f"the seed run gave no {', '.join(missing)}")
    values = {}
    for name in SEED_FIGURES:
        try:
            values[name] = float(figures[name])
        except (TypeError, ValueError):
            raise FitError(f"seed run figure {name} = {figures[name]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise FitError(f"seed run figure {name} is not finite")
    if values["seeds"] < len(offset_bench.SEEDS):
        raise FitError(f"the seed run covers {values['seeds']:.0f} of {len(offset_bench.SEEDS)} seeds")
    for name in ("residual_3sigma_pct", "offset_sigma_mv", "trim_step_mv"):
        if not values[name] > 0:
            raise FitError(f"seed run figure {name} = {values[name]:g} is not positive")
    return {"residual_3sigma": values["residual_3sigma_pct"] / 100,
            "comparator_sigma_v": values["offset_sigma_mv"] / 1e3,
            "trim_step_v": values["trim_step_mv"] / 1e3}


def seed_run(corner):
    """The offset bench's seed run at the corner, in a folder of its own."""
    # The seed run starts its own threads, one ngspice each
    offset_bench.PARALLEL = JOBS
    return offset_bench.measure(dataclasses.replace(corner, folder=corner.folder / "offset"))


def seed_store(figures, measured, notes):
    try:
        measured |= seed_fit(figures)
    except FitError as error:
        raise ngspice.SimulationError(f"offset seed run: {error}") from None
    notes.append(f"offset residual, comparator sigma and trim step: offset.measure, "
                 f"{figures['seeds']:.0f} seeds")


# -----------------------------------------------------------------------------
# Oscillator gain at the calibrated points
# -----------------------------------------------------------------------------
# Two oscillator runs either side of each calibrated point, read once the
# regulator has settled, as the loop bench reads its lock point. The tuning
# table's points are read before the regulator settles and lie 105 mV apart.

def gain_points(results, vdd):
    """(N, band, vctrl) of every calibration closed inside the control window,
    one for calibrations that share a point."""
    points = []
    for n, _, result in results:
        if result.cal_fail:
            continue
        if not np.isfinite(result.vctrl):
            raise FitError(f"the calibration at N = {n} has no vctrl")
        if not in_window(result.vctrl, vdd):
            continue
        if not any(n == other and result.band == band and abs(result.vctrl - vctrl) <= SAME_POINT
                   for other, band, vctrl in points):
            points.append((n, result.band, float(result.vctrl)))
    return points


def secant(points, frequencies):
    """Oscillator gain (Hz/V) between two settled runs."""
    (low, high), (f_low, f_high) = points, frequencies
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or not high > low:
        raise FitError(f"no gain from {f_low!r} Hz at {low!r} V and {f_high!r} Hz at {high!r} V")
    gain = (f_high - f_low) / (high - low)
    if not gain > 0:
        raise FitError(f"settled frequency does not rise with vctrl ({f_low:.6g}, {f_high:.6g} Hz)")
    return float(gain)


def settled_gain(corner, n, band, vctrl):
    """Kvco (Hz/V) and CPU seconds of the two runs at one calibrated point."""
    folder = corner.folder / "kvco" / f"n{n}_b{band:02d}_{vctrl * 1e3:.0f}mv"
    points = (vctrl - tworun.SETTLED_SPAN, vctrl + tworun.SETTLED_SPAN)
    runs = [(band, point, tworun.SETTLED_STOP, f"settled_{index}.txt") for index, point in enumerate(points)]
    _, seconds = ngspice.run_timed(osc.deck(dataclasses.replace(corner, folder=folder), runs), folder, "settled")
    try:
        frequencies = [tworun.settled_frequency(wave["time"], wave["v(ck)"], corner.vdd) for wave in
                       (ngspice.table(folder / run[3], stop=tworun.SETTLED_STOP) for run in runs)]
        return secant(points, frequencies), seconds
    except ValueError as error:
        raise ngspice.SimulationError(f"Kvco at N = {n}, band {band}, {vctrl:.4f} V: {error}") from None


def oscillator_gains(corner, points):
    """Kvco of every calibrated point and the CPU seconds of its runs, in JOBS lanes."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(settled_gain, corner, *point) for point in points]
        try:
            done = [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    return {point: gain for point, (gain, _) in zip(points, done)}, sum(seconds for _, seconds in done)


def gain_at(gains, n, band, vctrl):
    """Measured Kvco of the calibrated point nearest vctrl at N and band."""
    near = [(abs(vctrl - point[2]), gain) for point, gain in gains.items()
            if point[0] == n and point[1] == band and abs(vctrl - point[2]) <= SAME_POINT]
    if not near:
        raise FitError(f"no Kvco was measured at N = {n}, band {band}, {vctrl:.4f} V")
    return min(near)[1]


# -----------------------------------------------------------------------------
# All blocks
# -----------------------------------------------------------------------------

def measure_blocks(corner):
    """Every block's fit at the corner, in two lanes of serial ngspice runs,
    then the offset seed run in JOBS threads of its own."""
    measured, notes = {}, {}
    found = {}

    def oscillator_lane():
        notes["a"] = []
        grid, freq, power = tuning(corner, measured, notes["a"])
        found["regulation"] = regulator(corner, grid, freq, measured, notes["a"])
        divider(corner, grid, freq, power, measured, notes["a"])

    def trim_lane():
        notes["b"] = []
        rc_trim(corner, measured, notes["b"])
        pump(corner, measured, notes["b"])
        capacitors(corner, measured, notes["b"])
        preset(corner, measured, notes["b"])

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(oscillator_lane), pool.submit(trim_lane)]
        jobs += [pool.submit(detector_case, corner, index, *case)
                 for index, case in enumerate(detector_runs())]
        try:
            for job in jobs:
                job.result()
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    detector_store([job.result() for job in jobs[2:]], measured, notes.setdefault("c", []))
    seeds = seed_run(corner)
    seed_store(seeds, measured, notes["c"])
    return measured, notes["a"] + notes["b"] + notes["c"], found["regulation"], seeds


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------

def loop_at(params, rc, band, vctrl, n, regulation=None, kvco=None):
    """Linear loop at a calibrated point: Kvco as measured there, else the band's slope at vctrl."""
    if kvco is None:
        kvco = plant.Tuning(params["tuning_v"], params["tuning_hz"]).gain(band, vctrl)
    k = parameters.rc_factor(rc)
    natural, damping = params["regulator_pole_hz"], None
    if regulation is not None:
        natural, damping = regulation["regulator_natural_hz"], regulation["regulator_damping"]
    return loopgain.Loop(
        icp=params["icp_unit_a"] * k,
        r=params["r_ohm"] * params["rscale"] / k,
        c1=params["c1_f"] * params["cscale"],
        c2=params["c2_f"] * params["cscale"],
        kvco=float(kvco),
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


def logic_runs(params, folder):
    """The logic's runs at every N for each residual sign, None where its bench is not in the tree."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda sign: logic_settle(params, sign, folder), (+1, -1)))
    if any(result is None for result in results):
        return None
    return dict(zip((+1, -1), results))


def logic_figures(params, folder, runs=None):
    """Worst settling and the failed calibrations of the logic's own sequence."""
    runs = logic_runs(params, folder) if runs is None else runs
    if runs is None:
        return None
    settle, failures = 0.0, 0
    for result in runs.values():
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


def logic_cases(runs):
    """(N, sign, calibration) of the logic's runs, in the form of the model's own sequence."""
    results = []
    for n in N_RANGE:
        for sign in (+1, -1):
            run = runs[sign][n]
            try:
                failed = bool(run["cal_fail"])
                if run["vctrl"] is None and not failed:
                    raise ValueError("no vctrl")
                result = sequence.Result(
                    band=int(run["band"]), rc=int(run["rc"]), trim=int(run["trim"]), fine=int(run["fine"]),
                    direction=int(run["dir"]), cal_fail=failed, vctrl=float(run["vctrl"] or 0.0),
                    settle=None if run["settle_ns"] is None else float(run["settle_ns"]) * 1e-9)
            except (KeyError, TypeError, ValueError) as error:
                raise FitError(f"the logic's run at N = {n}, residual {sign:+d} cannot be read: {error}") from None
            results.append((n, sign, result))
    return results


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


def in_window(vctrl, vdd):
    return 0.2 * vdd <= vctrl <= 0.8 * vdd


def calibration_failed(result, vdd):
    if result.cal_fail or result.settle is None:
        return True
    return not in_window(result.vctrl, vdd)


def model_figures(params, regulation, results, log, gains=None):
    """Loop figures of every calibration; gains: measured Kvco by (N, band, vctrl).

    A calibration that leaves vctrl outside the control window is counted as
    failed and gets no loop figures, because no Kvco run is made there."""
    vdd = params["vdd"]
    rows, failures = [], 0
    for n, sign, result in results:
        failed = calibration_failed(result, vdd)
        failures += failed
        row = {"n": n, "sign": sign, "band": result.band, "rc": result.rc, "fine": result.fine,
               "dir": result.direction, "trim": result.trim, "vctrl": result.vctrl, "failed": failed}
        if not result.cal_fail:
            row["settle"] = float("inf") if result.settle is None else result.settle
        if not result.cal_fail and in_window(result.vctrl, vdd):
            kvco = None if gains is None else gain_at(gains, n, result.band, result.vctrl)
            loop = loop_at(params, result.rc, result.band, result.vctrl, n, regulation, kvco)
            cross, margin, bandwidth = loopgain.margins(loop)
            row |= {"kvco": loop.kvco, "cross": cross, "pm": margin, "bw": bandwidth}
        rows.append(row)
        if "bw" in row:
            outcome = (f"Kvco {row['kvco'] / 1e9:.2f} GHz/V bw {row['bw'] / 1e6:.2f} MHz "
                       f"pm {row['pm']:.1f} deg settle {row['settle'] * 1e9:.0f} ns")
        elif "settle" in row:
            outcome = f"vctrl outside the control window, no loop figures, settle {row['settle'] * 1e9:.0f} ns"
        else:
            outcome = "calibration failed"
        log(f"# N = {n} residual {sign:+d}: band {result.band} rc {result.rc} trim {result.trim} "
            f"fine {result.fine} dir {result.direction} vctrl {result.vctrl:.4f} V " + outcome)
    closed = [row for row in rows if "bw" in row]
    if not closed:
        raise FitError("no calibration closed inside the control window at any N")
    figures = {
        "bw_min_mhz": min(row["bw"] for row in closed) / 1e6,
        "bw_max_mhz": max(row["bw"] for row in closed) / 1e6,
        "pm_min_deg": min(row["pm"] for row in closed),
        "cal_failures": failures,
        "kvco_min_ghz_per_v": min(row["kvco"] for row in closed) / 1e9,
        "kvco_max_ghz_per_v": max(row["kvco"] for row in closed) / 1e9,
    }
    slowest = worst([row for row in rows if "settle" in row], "settle")
    figures["settle_worst_n"] = slowest["n"]
    figures["settle_ns"] = slowest["settle"] * 1e9
    return figures, rows


# -----------------------------------------------------------------------------
# Jitter at 7.5 GHz
# -----------------------------------------------------------------------------

def jitter_point(results, vdd, n=jitter_bench.N_DIV):
    """Calibrated point at N = 24: the +3 sigma case, else the -3 sigma one."""
    for sign in (+1, -1):
        for other, case, result in results:
            if other == n and case == sign and not calibration_failed(result, vdd):
                return result, sign
    raise FitError(f"no calibration at N = {n} closed inside the control window")


def jitter_figures(corner, params, regulation, results):
    """Phase noise by source and integrated jitter at the calibrated N = 24 point."""
    result, sign = jitter_point(results, params["vdd"])
    print(f"# jitter at the N = {jitter_bench.N_DIV} point of the residual {sign:+d} case, band {result.band}, "
          f"vctrl {result.vctrl:.4f} V, rc {result.rc}")

    def loop_for(kvco):
        return loop_at(params, result.rc, result.band, result.vctrl, jitter_bench.N_DIV, regulation, kvco)

    try:
        figures, data = jitter_bench.estimate(corner, result.band, result.vctrl, result.rc, loop_for,
                                              jobs=JOBS + 1)
    except ValueError as error:
        raise ngspice.SimulationError(f"jitter: {error}") from None
    jitter_bench.plot(corner.folder / "phase_noise.png", data,
                      f"phase noise by source, {corner.name}, N = {jitter_bench.N_DIV}")
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def log(text):
    print(text, file=sys.stderr)


class StaleTable(ngspice.SimulationError):
    pass


def seed_report(seeds):
    """The seed run's per-seed lines and figures, beside the model's."""
    for seed in seeds.get("per_seed", []):
        print(f"# seed {seed['seed']:2d}: comparator {seed['before'] * 1e3:+.2f} mV, "
              f"trim code {seed['code']}, residual {seed['residual'] * 100:+.3f} %")
    shown = {name: value for name, value in seeds.items() if name != "per_seed"}
    for name in SEED_FIGURES:
        if name not in shown:
            raise ngspice.SimulationError(f"the seed run gave no {name}")
    ngspice.report(shown)


def gain_report(params, gains):
    """Measured Kvco of each calibrated point against the tuning cubic's slope, by N."""
    curve = plant.Tuning(params["tuning_v"], params["tuning_hz"])
    for n, band, vctrl in sorted(gains):
        measured = gains[(n, band, vctrl)]
        cubic = curve.gain(band, vctrl)
        print(f"# Kvco N = {n}, band {band}, vctrl {vctrl:.4f} V: {measured / 1e9:.3f} GHz/V "
              f"from the settled runs, {cubic / 1e9:.3f} GHz/V from the tuning cubic")


def table_check(params, committed):
    """Fails when the committed plant table differs from the fresh one past its tolerance."""
    differences = parameters.table_differences(params, committed)
    if differences:
        print(f"plant table {committed.name} differs from this run's table (make plant rewrites it):")
        for line in differences:
            print(f"  {line}")
        raise StaleTable(f"{committed.name} is stale in {len(differences)} parameters")
    print(f"plant table {committed.name} agrees with this run's table within its tolerances")


def main():
    corner = ngspice.corner()
    if corner.name not in parameters.CORNERS:
        raise ngspice.SimulationError(f"no passive scale for corner {corner.name}")
    start = cpu_seconds()
    measured, notes, regulation, seeds = measure_blocks(corner)
    blocks = cpu_seconds()
    setting = {"vdd": corner.vdd, "rscale": corner.params["rscale"], "cscale": corner.params["cscale"]}
    params = parameters.assemble(corner.name, measured, setting=setting,
                                 generator=f"benches/pll.py model at {corner.name} (make plant)")
    parameters.save(params, corner.folder / "plant.json")
    for note in notes:
        log(f"# measured {note}")
    for key in params["not_measured"]:
        value = params.get(key, "the plan's tuning")
        print(f"not measured: {key} = {value} (first-cut value)")
    print(f"fine-preset residual at three sigma: {params['residual_3sigma'] * 100:.3f} % of period, "
          f"from the offset seed run at {corner.name}")

    # The logic's own sequence gives the calibrated points where its bench is
    # in the tree; the model's Python sequence would only repeat them.
    runs = logic_runs(params, corner.folder)
    if runs is None:
        print("settle_ns and cal_failures from the model's own Python sequence (model/sequence.py); "
              "the logic's bench is not in this tree")
        results = cases(params, int(os.environ.get("SIGNOFF_SEED") or 1))
    else:
        print("settle_ns and cal_failures from the logic's own sequence (tb/run.py settle), "
              "and the loop figures at its calibrated points")
        results = logic_cases(runs)
    calibrated = cpu_seconds()

    # Kvco of every calibrated point
    gains, gain_seconds = oscillator_gains(corner, gain_points(results, params["vdd"]))
    gain_report(params, gains)
    figures, rows = model_figures(params, regulation, results, log, gains)
    if runs is not None:
        figures.update(logic_figures(params, corner.folder, runs))
    if not np.isfinite(figures["settle_ns"]):
        print("settle_ns: a run did not settle within its record; printed as the model's run "
              f"length, {sequence.RUN_PERIODS} periods, which is a lower bound")
        figures["settle_ns"] = sequence.RUN_PERIODS * parameters.T_REF * 1e9
    figures["residual_used_pct"] = params["residual_3sigma"] * 100
    figures["kvco_points"] = len(gains)
    figures["regulator_pole_mhz"] = regulation["regulator_pole_hz"] / 1e6
    figures["regulator_damping"] = regulation["regulator_damping"]
    figures["regulator_gain"] = regulation["regulator_gain"]
    seed_seconds = sum(seconds for _, seconds in offset_bench.CPU.values())
    log(f"# cpu: block runs and seed run {(blocks - start) / 60:.2f} min (seed run {seed_seconds / 60:.2f}), "
        f"logic {(calibrated - blocks) / 60:.2f} min, Kvco runs {gain_seconds / 60:.2f} min")
    if corner.name in JITTER_CORNERS:
        figures.update(jitter_figures(corner, params, regulation, results))
    else:
        print(f"# jitter: estimated at {', '.join(JITTER_CORNERS)} only, as its row")
    end = cpu_seconds()
    figures["seed_cpu_minutes"] = seed_seconds / 60
    figures["kvco_cpu_minutes"] = gain_seconds / 60
    figures["cpu_minutes"] = (end - start) / 60
    seed_report(seeds)
    ngspice.report(figures)
    table_check(params, ROOT / "model" / f"plant_{corner.name}.json")


if __name__ == "__main__":
    if sys.argv[1:] != ["model"]:
        sys.exit("usage: pll.py model")
    try:
        main()
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"pll model: {error}", file=sys.stderr)
        sys.exit(1)
