# =============================================================================
# test_model_bench.py    Regulator fit and model bench helpers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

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


# -----------------------------------------------------------------------------
# Loop entry
# -----------------------------------------------------------------------------

def test_loop_entry_reports_loop_figures(tmp_path, monkeypatch, capsys):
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
    calls = []
    loop = types.SimpleNamespace(run=lambda c, fitted, calibration: calls.append(calibration)
                                 or {"locked": 1, "agree_pct": float("nan")})
    monkeypatch.setattr(pll.ngspice, "corner", lambda: corner)
    monkeypatch.setattr(pll, "measure_blocks", lambda c: (measured, [], regulation))
    monkeypatch.setattr(pll, "N_RANGE", range(24, 25))
    monkeypatch.setattr(pll, "ROOT", tmp_path)
    monkeypatch.setitem(__import__("sys").modules, "tworun", loop)
    pll.main("loop")
    out = capsys.readouterr().out
    assert "locked = 1" in out and "not measured: agree_pct" in out
    assert "bw_min_mhz = " in out and calls[0]["band"] == 2
