# =============================================================================
# test_preset.py    Measurements of the preset DAC bench
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

import ngspice
import preset

# -----------------------------------------------------------------------------
# Transfer
# -----------------------------------------------------------------------------

def ramp(step, direction, start=0.35):
    sign = 1 if direction else -1
    return start + sign * step * np.arange(preset.CODES)


@pytest.mark.parametrize("direction, step", [(0, 2.2e-3), (1, 3.3e-3)])
def test_transfer_known_step(direction, step):
    result = preset.transfer(ramp(step, direction), direction)
    assert result["lsb"] == pytest.approx(step)
    assert result["monotonic"]
    assert result["dnl"] == pytest.approx(0, abs=1e-9)


def test_transfer_wrong_direction_fails():
    with pytest.raises(ValueError):
        preset.transfer(ramp(2e-3, 1), 0)
    with pytest.raises(ValueError):
        preset.transfer(ramp(2e-3, 0), 1)


def test_transfer_catches_missing_code_step():
    volts = ramp(2e-3, 0)
    volts[32:] += 2.5e-3          # MSB step goes the wrong way
    result = preset.transfer(volts, 0)
    assert not result["monotonic"]
    assert result["dnl"] > 1.2


def test_transfer_dnl_is_worst_of_either_sign():
    wide = ramp(2e-3, 1)
    wide[40:] += 1e-3             # one step 1.5 LSB
    narrow = ramp(2e-3, 1)
    narrow[40:] -= 1e-3           # one step 0.5 LSB
    assert preset.transfer(wide, 1)["dnl"] == pytest.approx(0.5, abs=0.02)
    assert preset.transfer(narrow, 1)["dnl"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("volts", [np.zeros(63), np.full(64, np.nan), np.zeros((2, 64))])
def test_transfer_bad_input_fails(volts):
    with pytest.raises(ValueError):
        preset.transfer(volts, 0)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def exponential(tau, start=5e-9, stop=45.1e-9, step_v=-0.13, level=0.35):
    t = np.arange(0, stop, 10e-12)
    v = np.where(t < start, level, level + step_v * (1 - np.exp(-(t - start) / tau)))
    return t, v, level + step_v


def test_settle_known_time_constant():
    tau = 2e-9
    t, v, final = exponential(tau)
    tolerance = 1e-3
    expected = tau * np.log(0.13 / tolerance)
    assert preset.settle_time(t, v, 5e-9, 45e-9, final, tolerance) == pytest.approx(expected, rel=0.01)


def test_settle_twice_tau_twice_time():
    t, v, final = exponential(2e-9)
    short = preset.settle_time(t, v, 5e-9, 45e-9, final, 1e-3)
    t, v, final = exponential(4e-9, stop=85.1e-9)
    long = preset.settle_time(t, v, 5e-9, 85e-9, final, 1e-3)
    assert long == pytest.approx(2 * short, rel=0.01)


def test_settle_rising_and_falling_alike():
    t, v, final = exponential(2e-9, step_v=-0.1)
    falling = preset.settle_time(t, v, 5e-9, 45e-9, final, 1e-3)
    t, v, final = exponential(2e-9, step_v=0.1)
    rising = preset.settle_time(t, v, 5e-9, 45e-9, final, 1e-3)
    assert rising == pytest.approx(falling)


def test_settle_not_settled_fails():
    t, v, final = exponential(20e-9)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, 5e-9, 45e-9, final, 1e-3)


def test_settle_wrong_final_fails():
    t, v, final = exponential(2e-9)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, 5e-9, 45e-9, final + 5e-3, 1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 40e-9), (5e-9, 60e-9), (30e-9, 10e-9)])
def test_settle_window_outside_record_fails(start, stop):
    t, v, final = exponential(2e-9)
    with pytest.raises(ValueError):
        preset.settle_time(t, v, start, stop, final, 1e-3)


# -----------------------------------------------------------------------------
# Stimulus and netlist
# -----------------------------------------------------------------------------

def test_code_bits_lsb_first():
    assert preset.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert preset.code_bits(32) == [0, 0, 0, 0, 0, 1]
    assert preset.code_bits(45) == [1, 0, 1, 1, 0, 1]
    with pytest.raises(ValueError):
        preset.code_bits(64)


def test_pwl_edges_follow_events():
    events = [(0.0, 0, 0), (5e-9, 0, 1), (10e-9, 0, 0)]
    text = preset.pwl(0.7, events, lambda event: preset.code_bits(event[2])[0])
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 0.7, 0.7, 0]
    assert times[2] == pytest.approx(5e-9 + preset.EDGE)
    assert all(b >= a for a, b in zip(times, times[1:]))


def write_netlist(folder, text):
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


class Stand:
    def __init__(self, netlist):
        self.netlist = netlist
        self.vdd = 0.7


def test_filter_instance_ties_every_trim_bit(tmp_path):
    path = write_netlist(tmp_path, ".subckt lf vdd vss vctrl vpre cal_en rc0 rc1 rc2 rc3\n"
                                   "NX rc0_b rc0 vdd vdd pmos_lvt nfin=1\nNY cal_t cal_n vss vss nmos_lvt nfin=1\n.ends\n")
    text = preset.filter_instance(Stand(path))
    assert "xlf vdd vss vctrl vpre cal_en rc0 rc1 rc2 rc3 lf" in text
    assert "vrc0 rc0 0 0.7" in text and "vrc1 rc1 0 0.7" in text
    assert "vrc2 rc2 0 0" in text and "vrc3 rc3 0 0" in text
    assert "v(xlf.rc0_b)=0" in text and "v(xlf.cal_t)=0.7" in text
    assert "rc1_b" not in text


def test_filter_instance_unknown_pin_fails(tmp_path):
    path = write_netlist(tmp_path, ".subckt lf vdd vss vctrl vpre cal_en rc0 hold\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        preset.filter_instance(Stand(path))


def test_filter_instance_missing_subckt_fails(tmp_path):
    path = write_netlist(tmp_path, ".subckt cp vdd vss\n.ends\n")
    with pytest.raises(ngspice.SimulationError):
        preset.filter_instance(Stand(path))


# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------

def test_settle_events_give_every_step_its_window():
    events, stop = preset.settle_events()
    steps = [(at, direction, code) for (at, direction, code), (_, _, before)
             in zip(events[1:], events[:-1]) if code != before]
    assert [(direction, code) for _, direction, code in steps] == list(preset.STEPS)
    assert np.allclose(np.diff([at for at, _, _ in steps]), preset.WINDOW)
    assert stop == pytest.approx(steps[-1][0] + preset.WINDOW)
    # the settling limit of 25.6 ns must fit inside every step's own window
    ends = [at for at, _, _ in events[1:]] + [stop]
    windows = [end - at for (at, _, code), (_, _, before), end
               in zip(events[1:], events[:-1], ends[1:]) if code != before]
    assert min(windows) > 25.6e-9


def test_settle_events_shorter_window():
    events, stop = preset.settle_events(preset.FIRST_WINDOW)
    full, full_stop = preset.settle_events()
    assert len(events) == len(full)
    assert stop < full_stop
    steps = [at for (at, _, code), (_, _, before) in zip(events[1:], events[:-1]) if code != before]
    assert np.allclose(np.diff(steps), preset.FIRST_WINDOW)


def test_settled_early_keeps_guard_before_the_shortest_span():
    limit = preset.FIRST_WINDOW - preset.TURN - preset.GUARD
    assert preset.settled_early([3e-9, limit], preset.FIRST_WINDOW)
    assert not preset.settled_early([limit + 0.1e-9, 3e-9], preset.FIRST_WINDOW)
    assert not preset.settled_early([3e-9, limit + 0.1e-9], preset.FIRST_WINDOW)
    assert preset.settled_early([limit + 0.1e-9], preset.WINDOW)


@pytest.mark.parametrize("times", [[], [np.nan], [-1e-9], [1e-9, np.inf]])
def test_settled_early_bad_input_fails(times):
    with pytest.raises(ValueError):
        preset.settled_early(times, preset.FIRST_WINDOW)


def fake_steps(results):
    windows = []

    def run(corner, folder, levels, lsb, window):
        windows.append(window)
        outcome = results[len(windows) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return [(0, 0, 32, outcome), (0, 32, 0, 2e-9)]
    return run, windows


@pytest.mark.parametrize("first, windows", [
    (5e-9, [preset.FIRST_WINDOW]),
    (preset.FIRST_WINDOW - preset.TURN - preset.GUARD + 0.1e-9, [preset.FIRST_WINDOW, preset.WINDOW]),
    (ValueError("not within 0.55 mV"), [preset.FIRST_WINDOW, preset.WINDOW]),
])
def test_settle_run_repeats_with_the_whole_window(monkeypatch, first, windows):
    run, seen = fake_steps([first, 27e-9])
    monkeypatch.setattr(preset, "settle_steps", run)
    steps = preset.settle_run(None, None, {}, {})
    assert seen == windows
    assert steps[0][3] == pytest.approx(27e-9 if len(windows) == 2 else 5e-9)


def test_settle_run_failure_of_the_whole_run_raises(monkeypatch):
    run, _ = fake_steps([ValueError("first"), ValueError("whole")])
    monkeypatch.setattr(preset, "settle_steps", run)
    with pytest.raises(ValueError, match="whole"):
        preset.settle_run(None, None, {}, {})


@pytest.mark.parametrize("first, stops", [
    (14e-9, [preset.FIRST_START]),
    (preset.FIRST_START - preset.GUARD + 0.1e-9, [preset.FIRST_START, preset.START_STOP]),
    (ValueError("not within"), [preset.FIRST_START, preset.START_STOP]),
])
def test_startup_run_repeats_with_the_whole_run(monkeypatch, first, stops):
    seen = []

    def run(corner, folder, level, lsb, stop):
        seen.append(stop)
        if len(seen) == 1 and isinstance(first, Exception):
            raise first
        return first if len(seen) == 1 else 31e-9

    monkeypatch.setattr(preset, "startup_time", run)
    time = preset.startup_run(None, None, 0.35, 1e-3)
    assert seen == stops
    assert time == pytest.approx(31e-9 if len(stops) == 2 else 14e-9)


def test_settle_events_turn_direction_at_code_zero_only():
    events, _ = preset.settle_events()
    for (at, direction, code), (before_at, before_direction, before_code) in zip(events[1:], events[:-1]):
        assert at > before_at
        if direction != before_direction:
            assert code == 0 and before_code == 0
            assert preset.TURN > 0
