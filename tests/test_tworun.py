# =============================================================================
# test_tworun.py    Two-run loop bench: codes, fits, core edit and agreement
# =============================================================================

import shutil
import subprocess

import numpy as np
import pytest

import lockmeasure as lm
import tworun
import loopgain

PERIOD = 3.2e-9


# Band and preset
def test_search_band_is_the_slowest_fast_band():
    at_vmid = [9.0, 8.2, 7.6, 7.1, 6.5]
    assert tworun.search_band(at_vmid, 7.5) == 2
    assert tworun.search_band(at_vmid, 7.0) == 3


def test_search_band_all_slow_gives_band_zero():
    assert tworun.search_band([7.0, 6.0, 5.0], 7.5) == 0


@pytest.mark.parametrize("at_vmid", [[6.0, 7.0, 8.0], [9.0, np.nan, 7.0], [9.0]])
def test_search_band_garbled_fails(at_vmid):
    with pytest.raises(lm.MeasureError):
        tworun.search_band(at_vmid, 7.5)


def test_preset_code_rounds_and_clips():
    assert tworun.preset_code(0.35, 0.35 - 10.4e-3, 3.4e-3, 5.1e-3) == (3, 0)
    assert tworun.preset_code(0.35, 0.35 - 1.0, 3.4e-3, 5.1e-3) == (tworun.DAC_CODES - 1, 0)
    assert tworun.preset_code(0.35, 0.35 + 10.4e-3, 3.4e-3, 5.1e-3) == (2, 1)
    assert tworun.preset_code(0.35, 0.35 + 1.0, 3.4e-3, 5.1e-3) == (tworun.DAC_CODES - 1, 1)
    with pytest.raises(lm.MeasureError):
        tworun.preset_code(0.35, 0.30, 0.0, 5.1e-3)
    with pytest.raises(lm.MeasureError):
        tworun.preset_code(0.35, float("nan"), 3.4e-3, 5.1e-3)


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


# Core with behavioural blocks
FITTED = {"vfit": 0.5, "f0": 7.5e9, "f1": 3e10, "f2": 0.0, "i0": 8e-3, "i1": 0.05, "i2": 0.0,
          "latency": 60e-12, "ckslope": 4.0, "fbslope": 40.0}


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
    return loopgain.Loop(icp=40e-6, r=1.2e3, c1=133e-12, c2=5.6e-12, kvco=12e9, n=24)


def test_agreement_of_the_model_itself_is_zero():
    times = np.arange(200) * PERIOD
    errors = loopgain.phase_step(model(), times, 300e-12) - 5e-12
    agree, _ = tworun.agreement(times, errors, model())
    assert agree < 0.5


def test_agreement_sees_a_doubled_gain():
    times = np.arange(200) * PERIOD
    fast = loopgain.Loop(icp=80e-6, r=1.2e3, c1=133e-12, c2=5.6e-12, kvco=12e9, n=24)
    errors = loopgain.phase_step(fast, times, 300e-12)
    agree, _ = tworun.agreement(times, errors, model())
    assert agree > 20


def test_agreement_without_step_fails():
    with pytest.raises(lm.MeasureError):
        tworun.agreement(np.arange(50) * PERIOD, np.zeros(50), model())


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
.tran 1p 20n 0 4p uic
.control
run
meas tran tck1 when v(ck)=0.35 rise=1 from=10.01n
meas tran tck2 when v(ck)=0.35 rise=2 from=10.01n
meas tran tfb1 when v(fb)=0.35 rise=1 from=10.1n
meas tran tfb2 when v(fb)=0.35 rise=2 from=10.1n
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("tck1", "tck2", "tfb1", "tfb2"):
            values[parts[0].strip()] = float(parts[1].split()[0])
    assert len(values) == 4, done.stdout + done.stderr
    frequency = 7.5e9 + 10e9 * 0.02
    period = 1 / frequency
    assert abs(values["tck2"] - values["tck1"] - period) < 0.1e-12
    assert abs(values["tfb2"] - values["tfb1"] - 24 * period) < 0.5e-12
    # First count at the first clock edge after the release, first feedback at edge N + 1
    assert abs(values["tfb1"] - values["tck1"] - 24 * period - 0.25e-9) < 0.5e-12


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


def test_agreement_with_a_frequency_offset():
    times = np.arange(200) * PERIOD
    since = times - times[0]
    errors = loopgain.phase_step(model(), since, 100e-12) - 1e-3 * tworun.ramp_response(model(), since)
    agree, _ = tworun.agreement(times, errors, model(), 1e-3)
    assert agree < 1
    wrong, _ = tworun.agreement(times, errors, model(), -1e-3)
    assert wrong > 20
    plain, _ = tworun.agreement(times, errors, model())
    assert plain > 10


def test_ramp_response_settles_to_zero():
    times = np.arange(400) * PERIOD
    values = tworun.ramp_response(model(), times)
    assert values[0] == pytest.approx(0, abs=1e-15)
    assert abs(values[-1]) < 1e-3 * np.max(np.abs(values))
