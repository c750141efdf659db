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


def test_pump_stores_the_measured_reset_width(monkeypatch):
    import types
    corner = types.SimpleNamespace(params={"rscale": 1.0})
    result = {"up_current": 40e-6, "mismatch_pct": 0.5, "resistance": 1.2e3, "reset_ps": 43.5}
    monkeypatch.setattr(pll.pump_bench, "measure", lambda c, code: dict(result))
    measured, notes = {"rc_code": 8}, []
    pll.pump(corner, measured, notes)
    assert measured["pfd_reset_s"] == pytest.approx(43.5e-12)
    monkeypatch.setattr(pll.pump_bench, "measure",
                        lambda c, code: {k: v for k, v in result.items() if k != "reset_ps"})
    with pytest.raises(ngspice.SimulationError, match="reset_ps"):
        pll.pump(corner, {"rc_code": 8}, [])


def test_plant_table_takes_the_measured_reset_thresholds_and_monitor_gain():
    import parameters
    fit = pll.detector_fit(detector_results())
    measured = {key: fit[key] for key in ("theta_band", "theta_monitor", "gain_mon_v_per_s")}
    measured["pfd_reset_s"] = 43.5e-12
    table = parameters.assemble("tt", measured)
    assert table["theta_band"] == pytest.approx(0.083) and table["theta_monitor"] == pytest.approx(0.0175)
    assert table["pfd_reset_s"] == pytest.approx(43.5e-12)
    assert table["gain_mon_v_per_s"] == pytest.approx(60e-3 * 100 / 3.2e-9)
    for key in measured:
        assert key not in table["not_measured"] and key in parameters.TOLERANCE
    first = parameters.assemble("tt")
    assert {"theta_band", "theta_monitor", "pfd_reset_s"} <= set(first["not_measured"])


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


def detector_results(gain=8e-3, crossing=(0.002, -0.004), flip=None, monitor=(60e-3, 0.001),
                     band=0.083, watch=0.0175):
    """vm - vr = -gain * (error - crossing) in V per percent, bits by the sign;
    the monitor mode at its own gain and crossing, and each asserted leg moving
    the crossing by its threshold towards fast."""
    results = []
    for (error, latency, mode, leg) in pll.detector_runs():
        slope, zero = (monitor if mode == detector.MODE_MONITOR
                       else (gain, crossing[0] if latency == LEAST else crossing[1]))
        zero -= {None: 0.0, "thr1": band, "thr0": watch}[leg]
        difference = -slope * 100 * (error - zero)
        bit = int(error < zero) if error != flip else int(error > zero)
        results.append({"error": error, "latency": latency, "mode": mode, "leg": leg,
                        "difference": difference, "bit": bit})
    return results


def test_detector_cases_are_what_the_fit_reads():
    cases = pll.detector_cases()
    assert len(cases) == len(set(cases)) == 15
    runs = pll.detector_runs()
    assert len(runs) == len(set(runs)) == 19
    assert {(error, latency) for error, latency, mode, leg in runs if mode == 0 and leg is None} == set(cases)
    assert {(+0.01, LEAST), (-0.01, LEAST), (+0.01, GREATEST), (-0.01, GREATEST)} <= set(cases)
    assert {error for error, latency in cases if latency == GREATEST} == set(detector.ERRORS + detector.EXTREMES)


def test_detector_fit_known_gain_and_offset():
    fit = pll.detector_fit(detector_results())
    assert fit["gain_cal_v_per_s"] == pytest.approx(8e-3 * 100 / 3.2e-9)
    assert fit["detector_offset"] == pytest.approx(-0.002)
    assert fit["detector_offset_per_s"] == pytest.approx(0.006 / (GREATEST - LEAST))
    assert len(fit["sign_map"]) == 13
    assert all(bit == int(error < 0) for error, bit in fit["sign_map"])


def test_detector_fit_takes_the_measured_thresholds_and_monitor_gain():
    fit = pll.detector_fit(detector_results())
    assert fit["theta_band"] == pytest.approx(0.083)
    assert fit["theta_monitor"] == pytest.approx(0.0175)
    assert fit["gain_mon_v_per_s"] == pytest.approx(60e-3 * 100 / 3.2e-9)
    # unequal thresholds the other way round stay with their own legs
    swapped = pll.detector_fit(detector_results(band=0.0175, watch=0.083))
    assert (swapped["theta_band"], swapped["theta_monitor"]) == pytest.approx((0.0175, 0.083))


def test_detector_fit_refuses_a_missing_threshold_case():
    results = detector_results()
    for leg in ("thr0", "thr1"):
        with pytest.raises(pll.FitError, match=leg):
            pll.detector_fit([r for r in results if r["leg"] != leg])
    with pytest.raises(pll.FitError, match="mode 1"):
        pll.detector_fit([r for r in results if not (r["mode"] == 1 and r["leg"] is None and r["error"] > 0)])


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

SEEDS = {"residual_3sigma_pct": 5.23, "offset_sigma_mv": 2.87, "trim_step_mv": 0.42, "trim_step_pct": 0.15,
         "trim_failures": 5, "seeds": 20, "gain_mv_per_pct": 2.8,
         "per_seed": [{"seed": 1, "before": 2e-3, "code": 30, "residual": 0.012}]}


def cubic_gains(corner, points):
    """Kvco runs that read the tuning cubic's slope, for the bench entry."""
    import json
    table = json.loads((corner.folder / "plant.json").read_text())
    curve = pll.plant.Tuning(table["tuning_v"], table["tuning_hz"])
    return {point: curve.gain(point[1], point[2]) for point in points}, 12.0


def entry(tmp_path, monkeypatch, gains=cubic_gains):
    import json
    import types

    import parameters
    table = json.loads((Path(__file__).resolve().parent.parent / "model" / "plant_tt.json").read_text())
    measured = {key: table[key] for key in parameters.FIRST_CUT if key not in table["not_measured"]}
    measured |= {"tuning_v": table["tuning_v"], "tuning_hz": table["tuning_hz"]}
    measured |= pll.seed_fit(SEEDS)
    regulation = {"regulator_pole_hz": 170e6, "regulator_natural_hz": 132e6,
                  "regulator_damping": 0.39, "regulator_gain": 0.33}
    corner = types.SimpleNamespace(name="tt", vdd=0.7, folder=tmp_path,
                                   params={"rscale": 1.0, "cscale": 1.0})
    monkeypatch.setattr(pll.ngspice, "corner", lambda: corner)
    monkeypatch.setattr(pll, "measure_blocks", lambda c: (measured, [], regulation, dict(SEEDS)))
    monkeypatch.setattr(pll, "oscillator_gains", gains)
    monkeypatch.setattr(pll, "N_RANGE", range(24, 25))
    monkeypatch.setattr(pll, "ROOT", tmp_path)
    monkeypatch.setattr(pll.jitter_bench, "estimate", fake_jitter)
    monkeypatch.setattr(pll.jitter_bench, "plot", lambda *args: None)


JITTER_CALLS = []


def fake_jitter(corner, band, vctrl, rc, loop_for, jobs=2):
    loop = loop_for(13e9)
    JITTER_CALLS.append((corner.name, band, vctrl, rc, loop.n, loop.kvco))
    return {"jitter_ps": 2.5, "jitter_cpu_minutes": 1.0}, {}


def test_entry_reports_jitter_at_tt_only(tmp_path, monkeypatch, capsys):
    JITTER_CALLS.clear()
    entry(tmp_path, monkeypatch)
    with pytest.raises(pll.StaleTable):
        pll.main()
    figures = figures_of(capsys.readouterr().out)
    assert figures["jitter_ps"] == pytest.approx(2.5)
    assert len(JITTER_CALLS) == 1 and JITTER_CALLS[0][4] == 24 and JITTER_CALLS[0][5] == 13e9


def test_entry_makes_no_jitter_run_off_its_corners(tmp_path, monkeypatch, capsys):
    JITTER_CALLS.clear()
    entry(tmp_path, monkeypatch)
    monkeypatch.setattr(pll, "JITTER_CORNERS", ("ff_hot",))
    with pytest.raises(pll.StaleTable):
        pll.main()
    out = capsys.readouterr().out
    assert not JITTER_CALLS and "jitter_ps" not in out and "estimated at ff_hot only" in out


def test_jitter_point_takes_the_n24_calibration():
    import sequence
    good = sequence.Result(band=2, rc=8, trim=30, fine=26, direction=0, cal_fail=False, vctrl=0.29, settle=7e-7)
    failed = sequence.Result(band=0, rc=8, trim=30, fine=0, direction=0, cal_fail=True, vctrl=0.0, settle=None)
    other = sequence.Result(band=5, rc=8, trim=30, fine=3, direction=1, cal_fail=False, vctrl=0.35, settle=7e-7)
    assert pll.jitter_point([(24, +1, good), (24, -1, other), (23, +1, other)], 0.7) == (good, +1)
    assert pll.jitter_point([(24, +1, failed), (24, -1, other)], 0.7) == (other, -1)
    with pytest.raises(pll.FitError):
        pll.jitter_point([(24, +1, failed), (23, -1, other)], 0.7)


def commit_table(tmp_path):
    (tmp_path / "model").mkdir(exist_ok=True)
    (tmp_path / "model" / "plant_tt.json").write_text((tmp_path / "plant.json").read_text())


def figures_of(out):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines()
             if " = " in line and not line.startswith(("not", "#", " ")))}


def test_entry_reports_model_figures(tmp_path, monkeypatch, capsys):
    import json
    entry(tmp_path, monkeypatch)
    with pytest.raises(pll.StaleTable):
        pll.main()
    out = capsys.readouterr().out
    assert "bw_min_mhz = " in out and "pm_min_deg = " in out and "cpu_minutes = " in out
    assert "model's own Python sequence" in out
    assert "plant_tt.json cannot be read" in out
    saved = json.loads((tmp_path / "plant.json").read_text())
    assert saved["generator"].startswith("benches/pll.py model at tt")

    commit_table(tmp_path)
    pll.main()
    assert "agrees with this run's table" in capsys.readouterr().out


def test_entry_takes_the_residual_from_the_seed_run(tmp_path, monkeypatch, capsys):
    import json
    entry(tmp_path, monkeypatch)
    with pytest.raises(pll.StaleTable):
        pll.main()
    out = capsys.readouterr().out
    figures = figures_of(out)
    saved = json.loads((tmp_path / "plant.json").read_text())
    assert saved["residual_3sigma"] == pytest.approx(0.0523)
    assert saved["comparator_sigma_v"] == pytest.approx(2.87e-3) and saved["trim_step_v"] == pytest.approx(0.42e-3)
    assert figures["residual_used_pct"] == pytest.approx(5.23) and figures["residual_3sigma_pct"] == pytest.approx(5.23)
    for name in ("offset_sigma_mv", "trim_failures", "trim_step_pct", "seeds", "gain_mv_per_pct"):
        assert figures[name] == pytest.approx(SEEDS[name])
    assert "not measured: residual_3sigma" not in out and "not measured: trim_step_v" not in out
    assert "not measured: comparator_sigma_v" not in out and "not measured: band_tau_s" in out


def test_entry_takes_kvco_from_the_settled_runs(tmp_path, monkeypatch, capsys):
    entry(tmp_path, monkeypatch)
    with pytest.raises(pll.StaleTable):
        pll.main()
    cubic = figures_of(capsys.readouterr().out)

    def doubled(corner, points):
        gains, seconds = cubic_gains(corner, points)
        return {point: 2 * gain for point, gain in gains.items()}, seconds

    entry(tmp_path, monkeypatch, doubled)
    with pytest.raises(pll.StaleTable):
        pll.main()
    out = capsys.readouterr().out
    measured = figures_of(out)
    assert measured["kvco_min_ghz_per_v"] == pytest.approx(2 * cubic["kvco_min_ghz_per_v"])
    assert measured["bw_min_mhz"] > 1.3 * cubic["bw_min_mhz"]
    assert measured["kvco_cpu_minutes"] == pytest.approx(0.2)
    assert "# Kvco N = 24" in out


LOGIC_RUNNER = """\
import json, sys
args = sys.argv[1:]
out = args[args.index("--out") + 1]
table = json.load(open(args[args.index("--plant") + 1]))
plus = table["residual"] > 0
runs = {"24": {"n": 24, "cal_fail": False, "band": BAND[plus], "rc": RC[plus], "trim": 31, "fine": 5, "dir": 0,
               "settle_ns": 700.0 if plus else 800.0, "vctrl": VCTRL[plus]}}
json.dump({"runs": runs}, open(out, "w"))
"""


def test_entry_takes_calibration_from_the_logic(tmp_path, monkeypatch, capsys):
    # the Python sequence at the same N gives the loop figures to compare
    entry(tmp_path, monkeypatch)
    with pytest.raises(pll.StaleTable):
        pll.main()
    own = figures_of(capsys.readouterr().out)
    commit_table(tmp_path)
    import json
    table = json.loads((tmp_path / "plant.json").read_text())
    plus, _ = sequence.calibrate(table, 24, seed=1, residual=table["residual_3sigma"])
    minus, _ = sequence.calibrate(table, 24, seed=1, residual=-table["residual_3sigma"])

    (tmp_path / "tb").mkdir()
    runner = LOGIC_RUNNER
    for name, value in (("BAND", (minus.band, plus.band)), ("RC", (minus.rc, plus.rc)),
                        ("VCTRL", (float(minus.vctrl), float(plus.vctrl)))):
        runner = runner.replace(name, repr(value))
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
    by_case = {(r["error"], r["latency"], r["mode"], r["leg"]): r for r in results}
    monkeypatch.setattr(pll, "tuning", run("tuning", lambda c, m, n: (GRID, np.array(FREQ), {})))
    monkeypatch.setattr(pll, "regulator", run("regulator", lambda *a: {"regulator_pole_hz": 1.7e8}))
    monkeypatch.setattr(pll, "divider", run("divider"))
    monkeypatch.setattr(pll, "rc_trim", run("rc_trim"))
    monkeypatch.setattr(pll, "pump", run("pump"))
    monkeypatch.setattr(pll, "capacitors", run("capacitors"))
    monkeypatch.setattr(pll, "preset", run("preset"))
    monkeypatch.setattr(pll, "detector_case", run("detector_case", lambda c, i, *case: by_case[case]))
    monkeypatch.setattr(pll, "seed_run", run("seed_run", lambda c: dict(SEEDS)))
    return state


@pytest.mark.parametrize("jobs", [1, 2])
def test_lanes_keep_to_the_job_count(monkeypatch, jobs):
    state = fake_blocks(monkeypatch)
    monkeypatch.setattr(pll, "JOBS", jobs)
    measured, notes, regulation, seeds = pll.measure_blocks(None)
    assert state["most"] <= jobs
    assert state["calls"].count("detector_case") == 19
    assert state["calls"][-1] == "seed_run" and state["calls"].count("seed_run") == 1
    assert regulation == {"regulator_pole_hz": 1.7e8} and seeds["seeds"] == 20
    assert measured["residual_3sigma"] == pytest.approx(0.0523)
    assert measured["detector_offset"] == pytest.approx(-0.002) and len(measured["sign_map"]) == 13
    assert measured["theta_band"] == pytest.approx(0.083) and measured["theta_monitor"] == pytest.approx(0.0175)
    assert state["calls"].index("tuning") < state["calls"].index("regulator") < state["calls"].index("divider")
    assert state["calls"].index("rc_trim") < state["calls"].index("pump") < state["calls"].index("preset")


@pytest.mark.parametrize("fail", ["divider", "preset", "detector_case", "seed_run"])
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


# -----------------------------------------------------------------------------
# Offset seed run
# -----------------------------------------------------------------------------

def test_seed_fit_known_values():
    fit = pll.seed_fit(SEEDS)
    assert fit == {"residual_3sigma": pytest.approx(0.0523), "comparator_sigma_v": pytest.approx(2.87e-3),
                   "trim_step_v": pytest.approx(0.42e-3)}


@pytest.mark.parametrize("change", [
    {"residual_3sigma_pct": None}, {"offset_sigma_mv": "x"}, {"trim_step_mv": float("nan")},
    {"residual_3sigma_pct": -4.1}, {"offset_sigma_mv": 0.0}, {"seeds": 12}])
def test_seed_fit_refuses_garbled_figures(change):
    with pytest.raises(pll.FitError):
        pll.seed_fit(SEEDS | change)


@pytest.mark.parametrize("name", pll.SEED_FIGURES)
def test_seed_fit_refuses_a_missing_figure(name):
    figures = dict(SEEDS)
    del figures[name]
    with pytest.raises(pll.FitError):
        pll.seed_fit(figures)


def test_seed_run_keeps_to_the_job_count(monkeypatch, tmp_path):
    seen = {}

    def measure(corner):
        seen["parallel"], seen["folder"] = pll.offset_bench.PARALLEL, corner.folder
        return dict(SEEDS)

    monkeypatch.setattr(pll.offset_bench, "measure", measure)
    monkeypatch.setattr(pll.offset_bench, "PARALLEL", 2)
    monkeypatch.setattr(pll, "JOBS", 1)
    pll.seed_run(settled_corner(tmp_path))
    assert seen == {"parallel": 1, "folder": tmp_path / "offset"}


def test_seed_store_fails_as_a_simulation():
    with pytest.raises(ngspice.SimulationError):
        pll.seed_store({"seeds": 20}, {}, [])


# -----------------------------------------------------------------------------
# Oscillator gain at the calibrated points
# -----------------------------------------------------------------------------

def test_secant_known_gain():
    assert pll.secant((0.296, 0.304), (7.00e9, 7.08e9)) == pytest.approx(10e9)
    assert pll.secant((0.296, 0.304), (7.00e9, 7.16e9)) == pytest.approx(20e9)


@pytest.mark.parametrize("points, frequencies", [
    ((0.296, 0.304), (7.08e9, 7.00e9)), ((0.304, 0.296), (7.00e9, 7.08e9)),
    ((0.296, 0.296), (7.00e9, 7.08e9)), ((0.296, 0.304), (float("nan"), 7.08e9))])
def test_secant_refuses_falling_or_garbled_runs(points, frequencies):
    with pytest.raises(pll.FitError):
        pll.secant(points, frequencies)


def calibration(n, sign, band, vctrl, failed=False):
    return (n, sign, sequence.Result(band=band, rc=8, vctrl=vctrl, settle=5e-7, cal_fail=failed))


def test_gain_points_share_runs_at_one_point():
    results = [calibration(22, +1, 1, 0.3000), calibration(22, -1, 1, 0.3004),
               calibration(22, +1, 0, 0.2110), calibration(23, -1, 1, 0.2500),
               calibration(24, +1, 3, 0.4, failed=True), calibration(24, -1, 3, 0.13)]
    assert pll.gain_points(results, 0.665) == [(22, 1, 0.3), (22, 0, 0.211), (23, 1, 0.25)]


def test_gain_points_refuse_a_missing_vctrl():
    with pytest.raises(pll.FitError):
        pll.gain_points([calibration(22, +1, 1, float("nan"))], 0.665)


def test_gain_at_nearest_point_and_missing_point():
    gains = {(22, 1, 0.3000): 9e9, (22, 1, 0.3009): 11e9, (22, 0, 0.3): 13e9}
    assert pll.gain_at(gains, 22, 1, 0.3003) == 9e9
    assert pll.gain_at(gains, 22, 1, 0.3007) == 11e9
    for n, band, vctrl in ((23, 1, 0.3), (22, 2, 0.3), (22, 1, 0.31)):
        with pytest.raises(pll.FitError):
            pll.gain_at(gains, n, band, vctrl)


def settled_corner(tmp_path):
    return ngspice.Corner(name="ss_cold", process="ss", vdd=0.665, temp=-40, params={"cw": 0.15e-15},
                          header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


def fake_settled(monkeypatch, gain, calls=None):
    """Settled oscillator runs at 6.5 GHz + gain (vctrl - 0.25), each deck 30 CPU seconds."""
    import re

    def run(deck, folder, name):
        if calls is not None:
            calls.append(folder)
        for index, vctrl in enumerate(re.findall(r"alterparam vc=(\S+)", deck)):
            time = np.arange(0, pll.tworun.SETTLED_STOP + 2e-12, 1e-12)
            wave = 0.665 * (np.sin(2 * np.pi * (6.5e9 + gain * (float(vctrl) - 0.25)) * time) > 0)
            np.savetxt(folder / f"settled_{index}.txt", np.column_stack([time, wave]),
                       header="time v(ck)", comments="")
        return "", 30.0

    monkeypatch.setattr(pll.ngspice, "run_timed", run)


@pytest.mark.parametrize("gain", [8e9, 16e9])
def test_settled_gain_known_answer(monkeypatch, tmp_path, gain):
    fake_settled(monkeypatch, gain)
    (tmp_path / "kvco" / "n22_b00_211mv").mkdir(parents=True)
    kvco, seconds = pll.settled_gain(settled_corner(tmp_path), 22, 0, 0.211)
    assert kvco == pytest.approx(gain, rel=0.02) and seconds == 30.0


def test_settled_gain_falling_or_missing_run_fails(monkeypatch, tmp_path):
    (tmp_path / "kvco" / "n22_b00_211mv").mkdir(parents=True)
    fake_settled(monkeypatch, -8e9)
    with pytest.raises(ngspice.SimulationError):
        pll.settled_gain(settled_corner(tmp_path), 22, 0, 0.211)
    monkeypatch.setattr(pll.ngspice, "run_timed", lambda deck, folder, name: ("", 1.0))
    (tmp_path / "kvco" / "n23_b00_211mv").mkdir(parents=True)
    with pytest.raises(ngspice.SimulationError):
        pll.settled_gain(settled_corner(tmp_path), 23, 0, 0.211)


@pytest.mark.parametrize("jobs", [1, 2])
def test_oscillator_gains_keep_to_the_job_count(monkeypatch, tmp_path, jobs):
    import threading
    import time
    state, lock = {"running": 0, "most": 0}, threading.Lock()

    def gain(corner, n, band, vctrl):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        time.sleep(0.01)
        with lock:
            state["running"] -= 1
        return 1e9 * n, 60.0

    monkeypatch.setattr(pll, "settled_gain", gain)
    monkeypatch.setattr(pll, "JOBS", jobs)
    points = [(n, 1, 0.3) for n in range(16, 25)]
    gains, seconds = pll.oscillator_gains(None, points)
    assert state["most"] <= jobs and seconds == 540.0
    assert gains == {(n, 1, 0.3): 1e9 * n for n in range(16, 25)}


def test_oscillator_gains_fail_when_a_run_fails(monkeypatch):
    def gain(corner, n, band, vctrl):
        if n == 20:
            raise ngspice.SimulationError("no edges")
        return 1e9, 1.0

    monkeypatch.setattr(pll, "settled_gain", gain)
    with pytest.raises(ngspice.SimulationError):
        pll.oscillator_gains(None, [(n, 1, 0.3) for n in range(16, 25)])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_model_figures_take_the_measured_kvco_in_either_order(order):
    import parameters
    params = parameters.assemble("tt")
    cases = [calibration(16, +1, 2, 0.35), calibration(24, +1, 0, 0.33)]
    gains = {(16, 2, 0.35): 6e9, (24, 0, 0.33): 15e9}
    figures, rows = pll.model_figures(params, None, [cases[i] for i in order], lambda text: None, gains)
    assert figures["kvco_min_ghz_per_v"] == pytest.approx(6.0)
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(15.0)
    slow = next(row for row in rows if row["n"] == 16)
    fast = next(row for row in rows if row["n"] == 24)
    assert slow["kvco"] == 6e9 and fast["kvco"] == 15e9
    assert figures["bw_min_mhz"] == pytest.approx(slow["bw"] / 1e6)


def test_model_figures_outside_the_window_count_as_failures():
    import parameters
    cases = [calibration(16, +1, 2, 0.35), calibration(16, -1, 2, 0.12)]
    cases[1][2].settle = 9e-7
    figures, rows = pll.model_figures(parameters.assemble("tt"), None, cases, lambda text: None,
                                      {(16, 2, 0.35): 6e9})
    assert figures["cal_failures"] == 1 and "bw" not in rows[1]
    assert figures["settle_ns"] == pytest.approx(900.0)


def test_model_figures_without_a_measured_point_fail():
    import parameters
    with pytest.raises(pll.FitError):
        pll.model_figures(parameters.assemble("tt"), None, [calibration(16, +1, 2, 0.35)],
                          lambda text: None, {(17, 2, 0.35): 6e9})


# -----------------------------------------------------------------------------
# Committed plant table
# -----------------------------------------------------------------------------

def test_table_check_prints_every_difference_and_fails(tmp_path, capsys):
    import json

    import parameters
    fresh = parameters.assemble("tt", {"residual_3sigma": 0.0411})
    path = tmp_path / "plant_tt.json"
    path.write_text(json.dumps(fresh))
    pll.table_check(fresh, path)
    assert "agrees" in capsys.readouterr().out

    path.write_text(json.dumps(dict(fresh, residual_3sigma=0.003, c1_f=133e-12)))
    with pytest.raises(pll.StaleTable):
        pll.table_check(fresh, path)
    lines = [line.strip() for line in capsys.readouterr().out.splitlines() if line.startswith("  ")]
    assert [line.split(":")[0] for line in lines] == ["c1_f", "residual_3sigma"]
