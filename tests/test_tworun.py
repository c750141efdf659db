# =============================================================================
# test_tworun.py    Two-run loop bench: codes, fits, core edit and agreement
# =============================================================================

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import lockmeasure as lm
import ngspice
import loopgain
import parameters
import sequence
import tworun

PERIOD = 3.2e-9


# Calibration codes from the model
class Corner:
    def __init__(self, name, vdd):
        self.name, self.vdd = name, vdd


def test_calibration_from_model_follows_the_sequence():
    codes = tworun.calibration_from_model(Corner("tt", 0.7))
    params = parameters.load(tworun.PLANT.format(corner="tt"))
    result, _ = sequence.calibrate(params, 24, residual=0.0)
    assert (codes["band"], codes["rc"], codes["fine"], codes["dir"]) == \
        (result.band, result.rc, result.fine, result.direction)
    assert 0.14 <= codes["vctrl"] <= 0.56
    assert codes["params"]["corner"] == "tt"


def test_calibration_from_model_missing_table_fails(tmp_path):
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.7), tmp_path / "plant_nokit.json")


def test_calibration_from_model_garbled_table_fails(tmp_path):
    table = json.loads(Path(tworun.PLANT.format(corner="tt")).read_text())
    del table["icp_unit_a"]
    path = tmp_path / "plant_tt.json"
    path.write_text(json.dumps(table))
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.7), path)
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.7), tmp_path / "bad.json")


def test_calibration_from_model_other_supply_fails():
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.735))


def fake_calibrate(vctrl, fail=False):
    def calibrate(params, n, seed=0, residual=None):
        assert n == 24 and residual == 0.0
        return sequence.Result(band=3, rc=7, fine=12, direction=1, cal_fail=fail, vctrl=vctrl), None
    return calibrate


@pytest.mark.parametrize("vctrl", [0.139, 0.561])
def test_calibration_outside_the_window_fails(monkeypatch, vctrl):
    monkeypatch.setattr(sequence, "calibrate", fake_calibrate(vctrl))
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.7))


def test_calibration_inside_the_window_keeps_the_codes(monkeypatch):
    monkeypatch.setattr(sequence, "calibrate", fake_calibrate(0.30))
    codes = tworun.calibration_from_model(Corner("tt", 0.7))
    assert (codes["band"], codes["rc"], codes["fine"], codes["dir"]) == (3, 7, 12, 1)


def test_calibration_that_fails_in_the_model_fails(monkeypatch):
    monkeypatch.setattr(sequence, "calibrate", fake_calibrate(0.30, fail=True))
    with pytest.raises(lm.MeasureError):
        tworun.calibration_from_model(Corner("tt", 0.7))


# Linear model of the plant table
PLANT = {"icp_unit_a": 43e-6, "r_ohm": 1.21e3, "c1_f": 133e-12, "c2_f": 5.6e-12, "rscale": 1.2,
         "cscale": 0.8, "regulator_pole_hz": 170e6, "f_ref": 312.5e6}


def test_model_loop_scales_by_code_and_corner():
    loop = tworun.model_loop(PLANT, 8, 14e9)
    k = 0.64 * 1.0575 ** 8
    assert loop.icp == pytest.approx(43e-6 * k) and loop.r == pytest.approx(1.21e3 * 1.2 / k)
    assert loop.c1 == pytest.approx(133e-12 * 0.8) and loop.c2 == pytest.approx(5.6e-12 * 0.8)
    assert loop.f_reg == 170e6 and loop.kvco == 14e9 and loop.n == 24
    assert tworun.model_loop(PLANT, 0, 14e9).icp < tworun.model_loop(PLANT, 15, 14e9).icp


@pytest.mark.parametrize("kvco", [0.0, -14e9, float("nan")])
def test_model_loop_without_gain_fails(kvco):
    with pytest.raises(lm.MeasureError):
        tworun.model_loop(PLANT, 8, kvco)


def test_model_loop_missing_value_fails():
    with pytest.raises(KeyError):
        tworun.model_loop({key: value for key, value in PLANT.items() if key != "regulator_pole_hz"}, 8, 14e9)


# Fits
def test_edge_slope_known_rise_time():
    slope = tworun.edge_slope(7e-12, 7.5e9)
    time = np.linspace(-30e-12, 30e-12, 60001)
    wave = 0.5 * (1 + np.tanh(slope * np.sin(2 * np.pi * 7.5e9 * time)))
    rise = time[np.argmax(wave >= 0.8)] - time[np.argmax(wave >= 0.2)]
    assert abs(rise - 7e-12) < 0.05e-12
    assert tworun.edge_slope(14e-12, 7.5e9) < 0.6 * slope


def test_edge_slope_impossible_fails():
    with pytest.raises(lm.MeasureError):
        tworun.edge_slope(100e-12, 7.5e9)


def test_rise_time_of_ramps():
    time = np.linspace(0, 10e-9, 100001)
    ramp = np.clip((time % 1e-9 - 0.2e-9) / 50e-12, 0, 1) * 0.7
    assert abs(tworun.rise_time(time, ramp, 0.7) - 30e-12) < 0.2e-12


def test_rise_time_without_edges_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(lm.MeasureError):
        tworun.rise_time(time, np.zeros_like(time), 0.7)


def test_fit_quadratic_recovers_coefficients():
    x = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    y = 7.5e9 + 30e9 * (x - 0.5) - 5e9 * (x - 0.5) ** 2
    centre, c0, c1, c2 = tworun.fit_quadratic(x, y)
    assert centre == pytest.approx(0.5)
    assert (c0, c1, c2) == pytest.approx((7.5e9, 30e9, -5e9), rel=1e-6)


def test_fit_quadratic_too_few_points_fails():
    with pytest.raises(lm.MeasureError):
        tworun.fit_quadratic([0.4, 0.5], [1.0, 2.0])


# Settled lock point of the oscillator bench
def clock(frequency, stop=tworun.SETTLED_STOP, supply=0.7):
    time = np.arange(0, stop, 1e-12)
    return time, supply * (np.sin(2 * np.pi * frequency * time) > 0)


def test_settled_frequency_known():
    time, wave = clock(7.45e9)
    assert tworun.settled_frequency(time, wave, 0.7) == pytest.approx(7.45e9, rel=2e-4)


def test_settled_frequency_reads_only_after_the_start():
    time, wave = clock(7.45e9)
    fast = clock(2 * 7.45e9)[1]
    wave = np.where(time < tworun.SETTLED_FROM, fast, wave)
    assert tworun.settled_frequency(time, wave, 0.7) == pytest.approx(7.45e9, rel=2e-4)


def test_settled_frequency_too_few_edges_fails():
    time, wave = clock(0.5e9)
    with pytest.raises(lm.MeasureError):
        tworun.settled_frequency(time, wave, 0.7)


def fake_oscillator(monkeypatch, tmp_path, gain, offset=0.0):
    """Settled oscillator runs whose frequency is F_OUT + offset + gain (vctrl - 0.29)."""
    def run(deck, folder, name):
        for index, vctrl in enumerate(re.findall(r"alterparam vc=(\S+)", deck)):
            time, wave = clock(tworun.F_OUT + offset + gain * (float(vctrl) - 0.29), tworun.SETTLED_STOP + 2e-12)
            np.savetxt(tmp_path / f"settled_{index}.txt", np.column_stack([time, wave]),
                       header="time v(ck)", comments="")
        return ""
    monkeypatch.setattr(ngspice, "run", run)


class SettledCorner:
    vdd = 0.7
    params = {"cw": 0.15e-15}

    def __init__(self, tmp_path):
        self.folder = tmp_path
        self.header = tmp_path / "header.spice"
        self.netlist = tmp_path / "cells.spice"


@pytest.mark.parametrize("offset", [-0.0064 * tworun.F_OUT, 0.003 * tworun.F_OUT])
def test_settled_lock_of_a_linear_tuning(monkeypatch, tmp_path, offset):
    fake_oscillator(monkeypatch, tmp_path, 14e9, offset)
    vctrl = tworun.settled_lock(SettledCorner(tmp_path), 2, 0.29)
    assert vctrl == pytest.approx(0.29 - offset / 14e9, abs=30e-6)


def test_settled_lock_falling_tuning_fails(monkeypatch, tmp_path):
    fake_oscillator(monkeypatch, tmp_path, -14e9)
    with pytest.raises(lm.MeasureError):
        tworun.settled_lock(SettledCorner(tmp_path), 2, 0.29)


def test_settled_lock_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(ngspice.SimulationError):
        tworun.settled_lock(SettledCorner(tmp_path), 2, 0.29)


# Core with behavioural blocks
FITTED = {"vfit": 0.5, "f0": 7.5e9, "f1": 3e10, "f2": 0.0, "i0": 8e-3, "i1": 0.05, "i2": 0.0,
          "latency": 60e-12, "fbslope": 40.0}


def test_settling_core_replaces_ring_and_dividers():
    core = tworun.settling_core(tworun.CORE.read_text(), FITTED)
    assert ".subckt pll_settle" in core and ".ends pll_settle" in core
    for name in tworun.REPLACED:
        assert f"\n{name} " not in core
    assert "xpfd" in core and "xcp" in core and "xldo" in core and "xob" in core
    assert "ring_divider" in core and "latency=6e-11" in core


def test_settling_core_without_ring_fails():
    text = tworun.CORE.read_text().replace("xring", "xosc")
    with pytest.raises(Exception):
        tworun.settling_core(text, FITTED)


# Agreement with the model
def model():
    return loopgain.Loop(icp=40e-6, r=1.2e3, c1=133e-12, c2=5.6e-12, kvco=12e9, n=24, f_reg=170e6)


def test_agreement_of_the_model_itself_is_small():
    # The loop's own correction inside the first divided period is read as
    # closing offset, about 2 % of the step with this regulator pole
    times = np.arange(1, 201) * PERIOD
    errors = loopgain.phase_step(model(), times - times[0], 300e-12) - 5e-12
    agree, _, offset = tworun.agreement(times, errors, model())
    assert agree < 3
    assert abs(offset) < 200e-6


def test_agreement_sees_a_doubled_gain():
    times = np.arange(200) * PERIOD
    fast = loopgain.Loop(**{**model().__dict__, "icp": 80e-6})
    errors = loopgain.phase_step(fast, times, 300e-12)
    agree, _, _ = tworun.agreement(times, errors, model())
    assert agree > 20


def test_agreement_without_step_fails():
    with pytest.raises(lm.MeasureError):
        tworun.agreement(np.arange(50) * PERIOD, np.zeros(50), model())


def test_agreement_without_the_first_period_fails():
    times = np.delete(np.arange(200) * PERIOD, 1)
    errors = loopgain.phase_step(model(), times, 300e-12)
    with pytest.raises(lm.MeasureError):
        tworun.agreement(times, errors, model())


# Runs with a closing frequency offset, from loops like the corners' at N = 24
FF_HOT = loopgain.Loop(icp=37.2e-6, r=1.5e3, c1=81.6e-12, c2=4.48e-12, kvco=9.6e9, n=24, f_reg=175.6e6)
TT = loopgain.Loop(icp=39.7e-6, r=1.2e3, c1=102e-12, c2=5.6e-12, kvco=12.8e9, n=24, f_reg=169.8e6)


def offset_run(loop, step, offset):
    times = np.arange(1, 191) * PERIOD
    since = times - times[0]
    return times, loopgain.phase_step(loop, since, step) - offset * loopgain.phase_ramp(loop, since) + 2e-12


@pytest.mark.parametrize("loop, step, offset", [(FF_HOT, 210e-12, -4529e-6), (TT, 173e-12, 1497e-6)])
def test_agreement_reads_the_closing_offset_from_the_run(loop, step, offset):
    times, errors = offset_run(loop, step, offset)
    agree, _, measured = tworun.agreement(times, errors, loop)
    assert agree < 3
    assert measured == pytest.approx(offset, rel=0.1)


@pytest.mark.parametrize("loop, step, offset", [(FF_HOT, 210e-12, -4529e-6), (TT, 173e-12, 1497e-6)])
@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_agreement_sees_a_wrong_oscillator_gain_with_an_offset(loop, step, offset, scale):
    times, errors = offset_run(loop, step, offset)
    right, _, _ = tworun.agreement(times, errors, loop)
    wrong, _, measured = tworun.agreement(times, errors, loopgain.Loop(**{**loop.__dict__, "kvco": scale * loop.kvco}))
    assert right < 20 < wrong
    assert measured == pytest.approx(tworun.agreement(times, errors, loop)[2])


# Behavioural ring and divider in ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ring_divider_counts_and_restarts(tmp_path):
    deck = f"""* ring_divider
.include "{tworun.BEHAVIOURAL}"
vdd vdd 0 0.7
vreg vreg 0 0.52
vrst rst 0 pwl(0 0.7 10n 0.7 10.02n 0)
x1 vdd 0 vreg rst ck fb ring_divider fnom=7.5e9 vfit=0.5 f0=7.5e9 f1=10e9 latency=0.25n ndiv=24
.ic v(x1.dev)=0 v(x1.held)=0
.tran 0.5p 20n 0 1p uic
.control
run
meas tran tfb1 when v(fb)=0.35 rise=1 from=10.1n
meas tran tfb2 when v(fb)=0.35 rise=2 from=10.1n
meas tran ckmax max v(ck) from=1n to=20n
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {name: float(number) for name, number in
              re.findall(r"^(tfb1|tfb2|ckmax)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert len(values) == 3, done.stdout + done.stderr
    frequency = 7.5e9 + 10e9 * 0.02
    # First count at the first whole cycle after the release at 10.01 ns,
    # first feedback N cycles and one latency later
    first = (np.ceil(frequency * 10.01e-9) + 24) / frequency + 0.25e-9
    assert abs(values["tfb1"] - first) < 0.5e-12
    assert abs(values["tfb2"] - values["tfb1"] - 24 / frequency) < 0.2e-12
    assert values["ckmax"] < 1e-3


# Figures of the two runs from synthetic waveforms
def square(time, edges, period, supply=0.7, rise=10e-12):
    """Clock rising at each edge time, high for half a period, with linear edges."""
    wave = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - period / 2) / rise + 0.5, 0, 1)
        wave += up - down
    return supply * wave


def cycles_wave(errors, c1_slope, drop=None):
    time = np.arange(0, 40e-9, 1e-12)
    ref = np.arange(1, 12) * PERIOD
    fb = ref + np.asarray(errors)
    out = np.concatenate([edge + np.arange(24) * PERIOD / 24 for edge in fb])
    if drop is not None:
        out = np.delete(out, drop)
    return {"time": time, "v(ref)": square(time, ref, PERIOD), "v(fb)": square(time, fb, PERIOD),
            "v(clk_out)": square(time, out, PERIOD / 24, rise=2e-12),
            "v(xdut.xlf.c1top)": 0.3 + c1_slope * time, "i(vdd)": -10e-3 * np.ones_like(time)}


def test_cycles_figures_right_count_and_sign():
    errors = np.linspace(80e-12, 40e-12, 11)
    values = tworun.cycles_figures(cycles_wave(errors, 1e5), PERIOD, 0.7)
    assert values["cycle_count_wrong"] == 0 and values["correction_right"] == 1
    assert abs(values["cycle_error_first_ps"] - 80) < 0.5
    assert abs(values["power_mw"] - 7.0) < 0.01


def test_cycles_figures_wrong_sign():
    errors = np.linspace(80e-12, 40e-12, 11)
    assert tworun.cycles_figures(cycles_wave(errors, -1e5), PERIOD, 0.7)["correction_right"] == 0


def test_cycles_figures_dropped_edge():
    errors = np.full(11, 60e-12)
    values = tworun.cycles_figures(cycles_wave(errors, 1e5, drop=24 * 5 + 3), PERIOD, 0.7)
    assert values["cycle_count_wrong"] == 1


def test_settling_figures_of_a_decay():
    time = np.arange(0, 700e-9, 2e-12)
    ref = np.arange(1, 215) * PERIOD
    fb = ref + 200e-12 * np.exp(-ref / 60e-9) - 3e-12
    wave = {"time": time, "v(ref)": square(time, ref, PERIOD), "v(fb)": square(time, fb, PERIOD),
            "v(xdut.vctrl)": np.full_like(time, 0.3)}
    values, _, _ = tworun.settling_figures(wave, 0.5 * PERIOD, 0.7)
    # 200 exp(-t/60 ns) falls to 1 ps at 318 ns; the release is at 1.6 ns
    assert 0 <= values["settle_ns"] - (60 * np.log(200) - 1.6) < PERIOD * 1e9
    assert abs(values["phase_error_ps"] + 3) < 0.1 and values["settled"] == 1
    assert abs(values["closing_error_ps"] - 200 * np.exp(-PERIOD / 60e-9) + 3) < 0.5


# Closing logic
def test_logic_controls_drive_every_core_pin_once():
    class Corner:
        vdd = 0.7
    text = tworun.logic_controls(Corner(), {"band": 2, "rc": 3, "fine": 19, "dir": 0}, "loop_close", 20)
    outputs = text.split("alogic [d_coincide d_cmp_q d_fb d_ref] [")[1].split("]")[0].split()
    assert len(outputs) == 32 and outputs[-1] == "d_b0" and outputs[0] == "d_alarm"
    for pin in ("div_rst", "pfd_rst", "park", "cal_en", "rc0", "f4", "b3"):
        assert text.count(f"r{pin} {pin}_src {pin} 1k") == 1
    assert '"+band=2"' in text and '"+fine=19"' in text and '"+hold=20"' in text


def test_logic_image_absent_gives_none(tmp_path, monkeypatch):
    monkeypatch.setattr(tworun, "LOGIC_ROOT", tmp_path)
    monkeypatch.setattr(tworun, "LOGIC_CLOSING", True)
    assert tworun.logic_image(tmp_path / "run") is None


# Lock from both runs and the printed groups
def fake_runs(monkeypatch, settled, wrong, right):
    times = np.arange(200) * PERIOD
    errors = loopgain.phase_step(model(), times, 100e-12)

    def settling_run(corner, fitted, calibration):
        values = {"settled": settled, "settle_ns": 400.0 if settled else float("nan"),
                  "vctrl_closing": 0.30, "vctrl_final": 0.30}
        return values, None, times, errors, 0.0

    def cycles_run(corner, fitted, calibration, vctrl):
        return {"cycle_count_wrong": wrong, "correction_right": right, "spur_dbc": -40.0, "power_mw": 9.0,
                "started_at": vctrl}

    monkeypatch.setattr(tworun, "settling_run", settling_run)
    monkeypatch.setattr(tworun, "cycles_run", cycles_run)
    monkeypatch.setattr(tworun, "plot", lambda *arguments: None)
    monkeypatch.setattr(tworun, "model_loop", lambda params, rc, kvco: model())


class Folder:
    folder = Path("/nonexistent")


@pytest.mark.parametrize("settled, wrong, right, locked", [
    (1, 0, 1, 1), (0, 0, 1, 0), (1, 1, 1, 0), (1, 0, 0, 0), (0, 2, 0, 0)])
def test_locked_needs_both_runs(monkeypatch, settled, wrong, right, locked):
    fake_runs(monkeypatch, settled, wrong, right)
    groups = tworun.run(Folder(), {"kvco": 12e9, "vctrl_lock": 0.3, "vctrl_settled": 0.303}, {"params": {}, "rc": 8})
    assert groups[tworun.RUN_NAMES["both"]]["locked"] == locked
    assert groups[tworun.RUN_NAMES["cycles"]]["spur_dbc"] == -40.0
    assert groups[tworun.RUN_NAMES["model"]]["agree_pct"] < 3

    # Ten cycles from the settled lock point, not the short-window one
    assert groups[tworun.RUN_NAMES["cycles"]]["started_at"] == 0.303


def test_report_names_each_run_and_lists_missing(capsys):
    tworun.report({"settling run": {"settle_ns": float("nan"), "settled": 0},
                   "ten-cycle run": {"spur_dbc": -41.5}})
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "# settling run" and "settled = 0" in lines
    assert lines.index("# ten-cycle run") < lines.index("spur_dbc = -41.5")
    assert not any(line.startswith("settle_ns =") for line in lines)
    assert lines[-1].startswith("not measured: settle_ns")


# Decks
def deck_corner(tmp_path):
    return ngspice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0, params={"cw": 0.15e-15},
                          header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path)


CODES = {"band": 2, "rc": 8, "fine": 30, "dir": 0}
LOCK = FITTED | {"vreg_lock": 0.46, "vctrl_lock": 0.29}


def decks(tmp_path):
    corner = deck_corner(tmp_path)
    core = tworun.settling_core(tworun.CORE.read_text(), FITTED)
    settle, closing, stop = tworun.closing_deck(corner, LOCK, CODES, "settle.txt", core)
    whole, _, _ = tworun.closing_deck(corner, LOCK, CODES, "whole.txt")
    cycles = tworun.cycles_deck(corner, LOCK, CODES, 0.29, "cycles.txt")[0]
    return {"settle": settle, "whole": whole, "cycles": cycles}, closing, stop


def test_settling_deck_drives_the_ref_pin_through_the_source_resistor(tmp_path):
    texts, _, _ = decks(tmp_path)
    assert "rrefin refsrc ref 200" in texts["settle"]
    assert "nrefp1" not in texts["settle"] and "crefin" not in texts["settle"]
    for name in ("whole", "cycles"):
        assert "rrefin refsrc refin 200" in texts[name] and "nrefp2 ref refb" in texts[name]


def test_settling_window_follows_the_release(tmp_path):
    _, closing, stop = decks(tmp_path)
    assert stop - closing == pytest.approx(tworun.T_SETTLE_RUN)
    assert 600e-9 <= tworun.T_SETTLE_RUN <= 1000e-9


@pytest.mark.parametrize("name", ["settle", "whole", "cycles"])
def test_loop_decks_start_no_bias_node(tmp_path, name):
    texts, _, _ = decks(tmp_path)
    started = " ".join(line for line in texts[name].splitlines() if line.lower().startswith(".ic"))
    assert "v(xdut.vctrl)" in started and "v(xdut.vreg)" in started
    for node in ("vmid", "vb", "xfc.vm)", "xfc.vr)", "xcp."):
        assert f"xdut.{node}" not in started
