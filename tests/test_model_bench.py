# =============================================================================
# test_model_bench.py    Regulator fit and model bench helpers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

import detector
import ldo
import ngspice
import pll
import sequence


# -----------------------------------------------------------------------------
# Regulator step
# -----------------------------------------------------------------------------

def ring_samples(natural_hz, damping, change=0.2e9):
    step = 4e-9
    times = np.arange(2.5e-9, 16e-9, 1 / 7.4e9)
    values = 7.37e9 + np.where(times > step, 0.0, 0.0)
    after = times > step
    values[after] = ldo.second_order(times[after] - step, 7.37e9, change, 2 * np.pi * natural_hz, damping)
    return times, values, step


@pytest.mark.parametrize("natural, damping", [(130e6, 0.4), (65e6, 0.7)])
def test_step_fit_recovers_known_response(natural, damping):
    times, values, step = ring_samples(natural, damping)
    start, change, omega, zeta = ldo.step_fit(times, values, step, 1e-9)
    assert start == pytest.approx(7.37e9)
    assert change == pytest.approx(0.2e9, rel=1e-3)
    assert omega / (2 * np.pi) == pytest.approx(natural, rel=1e-3)
    assert zeta == pytest.approx(damping, rel=1e-3)


def test_falling_step_keeps_its_sign():
    times, values, step = ring_samples(130e6, 0.4, change=-0.2e9)
    assert ldo.step_fit(times, values, step, 1e-9)[1] == pytest.approx(-0.2e9, rel=1e-3)


def test_equivalent_pole():
    assert ldo.equivalent_pole(2 * np.pi * 130e6, 0.4) == pytest.approx(162.5e6)
    with pytest.raises(ldo.MeasurementError):
        ldo.equivalent_pole(2 * np.pi * 130e6, 0.0)


def test_step_fit_refuses_bad_input():
    times, values, step = ring_samples(130e6, 0.4)
    broken = values.copy()
    broken[40] = np.nan
    with pytest.raises(ldo.MeasurementError):
        ldo.step_fit(times, broken, step, 1e-9)
    with pytest.raises(ldo.MeasurementError):
        ldo.step_fit(times, values, times[0], 1e-9)
    with pytest.raises(ldo.MeasurementError):
        ldo.step_fit(times, np.full_like(values, 7e9), step, 1e-9)


def test_instantaneous_frequency():
    middle, frequency = ldo.instantaneous([0.0, 1.0, 3.0])
    assert list(middle) == [0.5, 2.0] and list(frequency) == [1.0, 0.5]
    with pytest.raises(ldo.MeasurementError):
        ldo.instantaneous([0.0, 2.0, 1.0])


# -----------------------------------------------------------------------------
# Bench helpers
# -----------------------------------------------------------------------------

NETLIST = """\
.subckt lf vdd vss vctrl vpre cal_en rc0 rc1 rc2
CW1 c1top 0 { cw }
C1 c1top vss { 133p * cscale }
C2 vctrl vss { 5.6p * cscale }
.ends lf
.subckt other a b
C1 a b 1n
.ends other
"""


class Corner:
    def __init__(self, path):
        self.netlist = path


def test_capacitors_from_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    measured = {}
    pll.capacitors(Corner(path), measured, [])
    assert measured == {"c1_f": pytest.approx(133e-12), "c2_f": pytest.approx(5.6e-12)}


def test_capacitors_missing_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("C2 vctrl", "CX vctrl"))
    with pytest.raises(ngspice.SimulationError):
        pll.capacitors(Corner(path), {}, [])


@pytest.mark.parametrize("text, value", [("133p", 133e-12), ("1.2k", 1200.0), ("5e-3", 5e-3)])
def test_spice_number(text, value):
    assert pll.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(ValueError):
        pll.spice_number("abc")


def test_worst_picks_greatest_in_either_order():
    a, b = {"n": 16, "settle": 8e-7}, {"n": 24, "settle": 9e-7}
    assert pll.worst([a, b], "settle")["n"] == 24
    assert pll.worst([b, a], "settle")["n"] == 24


def test_worst_refuses_missing_value():
    with pytest.raises(pll.FitError):
        pll.worst([{"n": 16, "settle": 8e-7}, {"n": 24, "settle": None}], "settle")
    with pytest.raises(pll.FitError):
        pll.worst([], "settle")


def test_pick_names_what_is_missing():
    assert pll.pick({"b": 2}, ("a", "b"), "x") == 2.0
    with pytest.raises(ngspice.SimulationError):
        pll.pick({"c": 1}, ("a", "b"), "x")


def test_calibration_window():
    result = sequence.Result(vctrl=0.35, settle=5e-7)
    assert not pll.calibration_failed(result, 0.7)
    assert pll.calibration_failed(sequence.Result(vctrl=0.13, settle=5e-7), 0.7)
    assert pll.calibration_failed(sequence.Result(vctrl=0.35, settle=None), 0.7)
    assert pll.calibration_failed(sequence.Result(vctrl=0.35, settle=5e-7, cal_fail=True), 0.7)


# -----------------------------------------------------------------------------
# Settling from the logic's own bench
# -----------------------------------------------------------------------------

RUNNER = """\
import json, sys
args = sys.argv[1:]
out = args[args.index("--out") + 1]
table = json.load(open(args[args.index("--plant") + 1]))
runs = {str(n): {"settle_ns": 900.0, "vctrl": 0.3, "cal_fail": False} for n in range(16, 25)}
runs["20"]["settle_ns"] = 950.0 if table["residual"] > 0 else 980.0
BROKEN
json.dump({"runs": runs}, open(out, "w"))
"""


def fake_logic(tmp_path, monkeypatch, broken=""):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "run.py").write_text(RUNNER.replace("BROKEN", broken))
    monkeypatch.setattr(pll, "ROOT", tmp_path)
    return {"vdd": 0.7, "residual_3sigma": 0.002}


def test_logic_settle_takes_worst_sign(tmp_path, monkeypatch):
    params = fake_logic(tmp_path, monkeypatch)
    assert pll.logic_figures(params, tmp_path) == {"settle_ns": 980.0, "cal_failures": 0}


def test_logic_settle_counts_failures(tmp_path, monkeypatch):
    params = fake_logic(tmp_path, monkeypatch, 'runs["16"]["vctrl"] = 0.6; runs["24"]["settle_ns"] = None')
    figures = pll.logic_figures(params, tmp_path)
    assert figures["cal_failures"] == 4 and figures["settle_ns"] == float("inf")


def test_logic_settle_missing_run_fails(tmp_path, monkeypatch):
    params = fake_logic(tmp_path, monkeypatch, 'del runs["18"]')
    with pytest.raises(ngspice.SimulationError):
        pll.logic_figures(params, tmp_path)


def test_logic_settle_absent_is_none(tmp_path, monkeypatch):
    monkeypatch.setattr(pll, "ROOT", tmp_path)
    assert pll.logic_figures({"vdd": 0.7, "residual_3sigma": 0.002}, tmp_path) is None


def logic_run(n, **changes):
    run = {"n": n, "cal_fail": False, "band": 24 - n, "rc": 8, "trim": 31, "fine": n - 10, "dir": n % 2,
           "settle_ns": 900.0 + n, "vctrl": 0.30 + 0.001 * n}
    return run | changes


def test_logic_cases_carry_each_calibration():
    runs = {sign: {n: logic_run(n) for n in range(16, 25)} for sign in (+1, -1)}
    runs[-1][20] = logic_run(20, band=7, settle_ns=None)
    results = pll.logic_cases(runs)
    assert [(n, sign) for n, sign, _ in results] == [(n, sign) for n in range(16, 25) for sign in (+1, -1)]
    plus20 = next(result for n, sign, result in results if (n, sign) == (20, +1))
    minus20 = next(result for n, sign, result in results if (n, sign) == (20, -1))
    assert (plus20.band, plus20.rc, plus20.fine, plus20.direction) == (4, 8, 10, 0)
    assert plus20.vctrl == pytest.approx(0.32) and plus20.settle == pytest.approx(920e-9)
    assert minus20.band == 7 and minus20.settle is None


def test_logic_cases_failed_calibration_needs_no_vctrl():
    runs = {sign: {n: logic_run(n) for n in range(16, 25)} for sign in (+1, -1)}
    runs[+1][16] = logic_run(16, cal_fail=True, vctrl=None, settle_ns=None)
    result = pll.logic_cases(runs)[0][2]
    assert result.cal_fail and pll.calibration_failed(result, 0.7)


@pytest.mark.parametrize("change", [{"band": None}, {"vctrl": None}, {"rc": "x"}])
def test_logic_cases_unreadable_run_fails(change):
    runs = {sign: {n: logic_run(n) for n in range(16, 25)} for sign in (+1, -1)}
    runs[-1][18] = logic_run(18, **change)
    with pytest.raises(pll.FitError):
        pll.logic_cases(runs)


def test_logic_cases_missing_key_fails():
    runs = {sign: {n: logic_run(n) for n in range(16, 25)} for sign in (+1, -1)}
    del runs[+1][24]["dir"]
    with pytest.raises(pll.FitError):
        pll.logic_cases(runs)


# -----------------------------------------------------------------------------
# Detector fit
# -----------------------------------------------------------------------------

LEAST, GREATEST = detector.LATENCIES[0], detector.LATENCIES[-1]


def detector_results(gain=8e-3, crossing=(0.002, -0.004), flip=None):
    """vm - vr = -gain * (error - crossing) in V per percent, bits by the sign."""
    results = []
    for (error, latency) in pll.detector_cases():
        zero = crossing[0] if latency == LEAST else crossing[1]
        difference = -gain * 100 * (error - zero)
        bit = int(error < 0) if error != flip else int(error > 0)
        results.append({"error": error, "latency": latency, "difference": difference, "bit": bit})
    return results


def test_detector_cases_are_what_the_fit_reads():
    cases = pll.detector_cases()
    assert len(cases) == len(set(cases)) == 15
    assert {(+0.01, LEAST), (-0.01, LEAST), (+0.01, GREATEST), (-0.01, GREATEST)} <= set(cases)
    assert {error for error, latency in cases if latency == GREATEST} == set(detector.ERRORS + detector.EXTREMES)


def test_detector_fit_known_gain_and_offset():
    fit = pll.detector_fit(detector_results())
    assert fit["gain_cal_v_per_s"] == pytest.approx(8e-3 * 100 / 3.2e-9)
    assert fit["detector_offset"] == pytest.approx(-0.002)
    assert fit["detector_offset_per_s"] == pytest.approx(0.006 / (GREATEST - LEAST))
    assert len(fit["sign_map"]) == 13
    assert all(bit == int(error < 0) for error, bit in fit["sign_map"])


def test_detector_fit_keeps_a_wrong_sign_in_the_map():
    fit = pll.detector_fit(detector_results(flip=+1.5))
    assert [+1.5, 1] in fit["sign_map"] and [-0.5, 1] in fit["sign_map"]


def test_detector_fit_latency_slope_sign():
    later = pll.detector_fit(detector_results(crossing=(-0.004, 0.002)))
    assert later["detector_offset"] == pytest.approx(0.004)
    assert later["detector_offset_per_s"] < 0


def test_detector_fit_refuses_rising_gain():
    results = detector_results()
    for result in results:
        result["difference"] = -result["difference"]
    with pytest.raises(pll.FitError):
        pll.detector_fit(results)


def test_detector_fit_refuses_missing_cases():
    results = detector_results()
    with pytest.raises(pll.FitError):
        pll.detector_fit([r for r in results if not (r["error"] == -0.01 and r["latency"] == LEAST)])
    with pytest.raises(pll.FitError):
        pll.detector_fit([r for r in results if r["error"] != -0.70])


# -----------------------------------------------------------------------------
# Divider fit
# -----------------------------------------------------------------------------

def test_divider_fit_middle_of_range_in_either_order():
    a = {"n": 24, "rate": 7.5e9, "right": True, "latency": np.array([52e-12, 55e-12])}
    b = {"n": 16, "rate": 5.0e9, "right": True, "latency": np.array([60e-12, 58e-12])}
    assert pll.divider_fit([a, b]) == pytest.approx(56e-12)
    assert pll.divider_fit([b, a]) == pytest.approx(56e-12)


def test_divider_fit_refuses_miss_and_garble():
    good = {"n": 24, "rate": 7.5e9, "right": True, "latency": np.array([52e-12])}
    with pytest.raises(pll.FitError):
        pll.divider_fit([good, {"n": 16, "rate": 5e9, "right": False}])
    with pytest.raises(pll.FitError):
        pll.divider_fit([])
    with pytest.raises(pll.FitError):
        pll.divider_fit([dict(good, latency=np.array([np.nan]))])
    with pytest.raises(pll.FitError):
        pll.divider_fit([dict(good, latency=np.array([-5e-12]))])


# -----------------------------------------------------------------------------
# Preset DAC fit
# -----------------------------------------------------------------------------

def preset_levels(vmid=0.35, down=2.2e-3, up=3.3e-3):
    levels = {}
    for code in pll.PRESET_CODES:
        levels[(0, code)] = vmid - code * down
        levels[(1, code)] = vmid + code * up
    return levels


def test_preset_step_events_give_each_step_its_window():
    for window in (pll.PRESET_FIRST, pll.PRESET_WINDOW):
        events, stop = pll.preset_step_events(window)
        steps = [(at, direction, code) for (at, direction, code), (_, _, before)
                 in zip(events[1:], events[:-1]) if code != before]
        assert [(direction, code) for _, direction, code in steps] == list(pll.PRESET_STEPS)
        assert np.allclose(np.diff([at for at, _, _ in steps]), window)
        assert stop == pytest.approx(steps[-1][0] + window)
        turns = [at for (at, direction, _), (_, before, _) in zip(events[1:], events[:-1]) if direction != before]
        assert len(turns) == 1 and min(at for at, _, _ in steps if at > turns[0]) - turns[0] == pytest.approx(2e-9)


@pytest.mark.parametrize("first, windows", [
    (8e-9, [pll.PRESET_FIRST]),
    (pll.PRESET_FIRST - pll.preset_bench.TURN - pll.preset_bench.GUARD + 0.1e-9, [pll.PRESET_FIRST, pll.PRESET_WINDOW]),
    (ValueError("not within 0.55 mV"), [pll.PRESET_FIRST, pll.PRESET_WINDOW]),
])
def test_preset_steps_repeat_with_the_logic_wait(monkeypatch, first, windows):
    seen = []

    def run(corner, levels, lsb, window):
        seen.append(window)
        if len(seen) == 1 and isinstance(first, Exception):
            raise first
        late = first if len(seen) == 1 else 21e-9
        return [(0, 0, 32, late), (0, 32, 0, 6e-9), (1, 0, 32, 5e-9), (1, 32, 0, 7e-9)]

    monkeypatch.setattr(pll, "preset_step_run", run)
    steps = pll.preset_steps(None, {}, {})
    assert seen == windows
    assert steps[0][3] == pytest.approx(21e-9 if len(windows) == 2 else 8e-9)


def test_preset_fit_steps_and_time_constant():
    steps = [(0, 0, 32, 8e-9), (0, 32, 0, 6e-9), (1, 0, 32, 5e-9), (1, 32, 0, 7e-9)]
    fit = pll.preset_fit(preset_levels(), steps)
    assert fit["dac_step_down_v"] == pytest.approx(2.2e-3)
    assert fit["dac_step_up_v"] == pytest.approx(3.3e-3)
    assert fit["settle_s"] == pytest.approx(8e-9)
    assert fit["dac_tau_s"] == pytest.approx(8e-9 / np.log(63 * 2.2e-3 / 1e-3))
    assert pll.preset_fit(preset_levels(), steps[::-1])["settle_s"] == pytest.approx(8e-9)


def test_preset_fit_refuses_wrong_span_and_missing_input():
    steps = [(0, 0, 32, 8e-9), (1, 32, 0, 7e-9)]
    with pytest.raises(pll.FitError):
        pll.preset_fit(preset_levels(down=-2.2e-3), steps)
    levels = preset_levels()
    del levels[(1, 63)]
    with pytest.raises(pll.FitError):
        pll.preset_fit(levels, steps)
    with pytest.raises(pll.FitError):
        pll.preset_fit(preset_levels(), steps[:1])
    with pytest.raises(pll.FitError):
        pll.preset_fit(preset_levels(), [(0, 0, 32, 8e-9), (0, 32, 0, 7e-9)])
    with pytest.raises(pll.FitError):
        pll.preset_fit(preset_levels(), [(0, 0, 32, np.nan), (1, 32, 0, 7e-9)])


# -----------------------------------------------------------------------------
# Lock band and its regulator voltage
# -----------------------------------------------------------------------------

GRID = [0.14, 0.245, 0.35, 0.455, 0.56]
FREQ = [[11e9 / (1 + 0.2 * band) * (1 + 1.7 * (v - 0.35)) for v in GRID] for band in range(16)]


def test_nearest_band():
    assert pll.nearest_band(GRID, FREQ, 0.35, 7.5e9) == 2
    assert pll.nearest_band(GRID, FREQ, 0.35, 5.0e9) == 6
    with pytest.raises(pll.FitError):
        pll.nearest_band(GRID[:4], FREQ, 0.35, 7.5e9)


def test_regulated_voltage_between_points():
    power = {(2, index): (0.30 + 0.1 * index, 5e-3, 1e-4) for index in range(5)}
    assert pll.regulated_voltage(GRID, power, 2, 0.35) == pytest.approx(0.50)
    assert pll.regulated_voltage(GRID, power, 2, 0.2975) == pytest.approx(0.45)
    with pytest.raises(pll.FitError):
        pll.regulated_voltage(GRID, power, 3, 0.35)
    with pytest.raises(pll.FitError):
        pll.regulated_voltage(GRID, power | {(2, 1): (np.nan, 0, 0)}, 2, 0.35)


# -----------------------------------------------------------------------------
# Bench entry
# -----------------------------------------------------------------------------

def entry(tmp_path, monkeypatch):
    import json
    import types

    import parameters
    table = json.loads((Path(__file__).resolve().parent.parent / "model" / "plant_tt.json").read_text())
    measured = {key: table[key] for key in parameters.FIRST_CUT if key not in table["not_measured"]}
    measured |= {"tuning_v": table["tuning_v"], "tuning_hz": table["tuning_hz"]}
    regulation = {"regulator_pole_hz": 170e6, "regulator_natural_hz": 132e6,
                  "regulator_damping": 0.39, "regulator_gain": 0.33}
    corner = types.SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path,
                                   params={"rscale": 1.0, "cscale": 1.0})
    monkeypatch.setattr(pll.ngspice, "corner", lambda: corner)
    monkeypatch.setattr(pll, "measure_blocks", lambda c: (measured, [], regulation))
    monkeypatch.setattr(pll, "N_RANGE", range(24, 25))
    monkeypatch.setattr(pll, "ROOT", tmp_path)


def figures_of(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("not"))}


def test_entry_reports_model_figures(tmp_path, monkeypatch, capsys):
    import json
    entry(tmp_path, monkeypatch)
    pll.main()
    out = capsys.readouterr().out
    assert "bw_min_mhz = " in out and "pm_min_deg = " in out and "cpu_minutes = " in out
    assert "model's own Python sequence" in out
    saved = json.loads((tmp_path / "plant.json").read_text())
    assert saved["generator"].startswith("benches/pll.py model at tt")


LOGIC_RUNNER = """\
import json, sys
args = sys.argv[1:]
out = args[args.index("--out") + 1]
table = json.load(open(args[args.index("--plant") + 1]))
runs = {"24": {"n": 24, "cal_fail": False, "band": BAND, "rc": 8, "trim": 31, "fine": 5, "dir": 0,
               "settle_ns": 700.0 if table["residual"] > 0 else 800.0, "vctrl": VCTRL}}
json.dump({"runs": runs}, open(out, "w"))
"""


def test_entry_takes_calibration_from_the_logic(tmp_path, monkeypatch, capsys):
    # the Python sequence at the same N gives the loop figures to compare
    entry(tmp_path, monkeypatch)
    pll.main()
    own = figures_of(capsys.readouterr().out)
    import json
    table = json.loads((tmp_path / "plant.json").read_text())
    result, _ = sequence.calibrate(table, 24, seed=1, residual=table["residual_3sigma"])

    (tmp_path / "tb").mkdir()
    runner = LOGIC_RUNNER.replace("BAND", str(result.band)).replace("VCTRL", repr(float(result.vctrl)))
    (tmp_path / "tb" / "run.py").write_text(runner)

    def refuse(*args, **kwargs):
        raise AssertionError("the Python sequence ran beside the logic's")
    monkeypatch.setattr(pll.sequence, "calibrate", refuse)
    pll.main()
    out = capsys.readouterr().out
    logic = figures_of(out)
    assert "the loop figures at its calibrated points" in out
    assert logic["settle_ns"] == pytest.approx(800.0) and logic["settle_worst_n"] == 24
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "kvco_min_ghz_per_v"):
        assert logic[name] == pytest.approx(own[name], rel=1e-9)


def test_entry_has_no_loop_mode():
    import subprocess
    import sys
    bench = Path(__file__).resolve().parent.parent / "benches" / "pll.py"
    done = subprocess.run([sys.executable, str(bench), "loop"], capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr



def test_lane_count():
    assert pll.lane_count("2") == 2 and pll.lane_count("1") == 1
    for text in ("two", "0", "-1", ""):
        with pytest.raises(ValueError):
            pll.lane_count(text)


# -----------------------------------------------------------------------------
# Lanes of block runs
# -----------------------------------------------------------------------------

def fake_blocks(monkeypatch, fail=None):
    import threading
    import time
    state = {"running": 0, "most": 0, "calls": []}
    lock = threading.Lock()

    def run(name, result=None):
        def call(*args):
            with lock:
                state["running"] += 1
                state["most"] = max(state["most"], state["running"])
                state["calls"].append(name)
            time.sleep(0.01)
            with lock:
                state["running"] -= 1
            if name == fail:
                raise ngspice.SimulationError(f"{name} failed")
            return result(*args) if result else None
        return call

    results = detector_results()
    by_case = {(r["error"], r["latency"]): r for r in results}
    monkeypatch.setattr(pll, "tuning", run("tuning", lambda c, m, n: (GRID, np.array(FREQ), {})))
    monkeypatch.setattr(pll, "regulator", run("regulator", lambda *a: {"regulator_pole_hz": 1.7e8}))
    monkeypatch.setattr(pll, "divider", run("divider"))
    monkeypatch.setattr(pll, "rc_trim", run("rc_trim"))
    monkeypatch.setattr(pll, "pump", run("pump"))
    monkeypatch.setattr(pll, "capacitors", run("capacitors"))
    monkeypatch.setattr(pll, "preset", run("preset"))
    monkeypatch.setattr(pll, "detector_case", run("detector_case", lambda c, i, e, l: by_case[(e, l)]))
    return state


@pytest.mark.parametrize("jobs", [1, 2])
def test_lanes_keep_to_the_job_count(monkeypatch, jobs):
    state = fake_blocks(monkeypatch)
    monkeypatch.setattr(pll, "JOBS", jobs)
    measured, notes, regulation = pll.measure_blocks(None)
    assert state["most"] <= jobs
    assert state["calls"].count("detector_case") == 15
    assert regulation == {"regulator_pole_hz": 1.7e8}
    assert measured["detector_offset"] == pytest.approx(-0.002) and len(measured["sign_map"]) == 13
    assert state["calls"].index("tuning") < state["calls"].index("regulator") < state["calls"].index("divider")
    assert state["calls"].index("rc_trim") < state["calls"].index("pump") < state["calls"].index("preset")


@pytest.mark.parametrize("fail", ["divider", "preset", "detector_case"])
def test_lanes_fail_when_a_run_fails(monkeypatch, fail):
    fake_blocks(monkeypatch, fail)
    with pytest.raises(ngspice.SimulationError):
        pll.measure_blocks(None)


def test_divider_runs_at_the_lock_band_vreg(monkeypatch):
    import types
    calls = []

    def run(corner, n, rate, phase, vreg, cap):
        calls.append((n, rate, vreg, cap))
        return {"n": n, "rate": rate, "right": True, "latency": np.array([50e-12, 54e-12])}

    monkeypatch.setattr(pll.divider_bench, "run_divider", run)
    power = {(band, index): (0.40 + 0.01 * band + 0.05 * index, 5e-3, 1e-4)
             for band in range(16) for index in range(5)}
    measured, notes = {}, []
    pll.divider(types.SimpleNamespace(vdd=0.7), GRID, np.array(FREQ), power, measured, notes)
    assert calls == [(24, 7.5e9, pytest.approx(0.42 + 0.10), pll.divider_bench.LOCK_CAP)]
    assert measured["latency_s"] == pytest.approx(52e-12)
    assert "band 2" in notes[0]
