# =============================================================================
# test_pump.py    Measurements of the pump bench
# =============================================================================

import numpy as np
import pytest

import ngspice
import pump

PS = 1e-12


# -----------------------------------------------------------------------------
# Up/dn mismatch
# -----------------------------------------------------------------------------

def test_mismatch_known_ratio():
    vctrl = np.linspace(0.1, 0.6, 51)
    down = np.full_like(vctrl, 40e-6)
    both = np.where(vctrl < 0.3, 0.4e-6, -0.8e-6)
    assert pump.mismatch_pct(vctrl, both, down, 0.15, 0.55) == pytest.approx(2.0)


def test_mismatch_ignores_points_outside_window():
    vctrl = np.linspace(0.1, 0.6, 51)
    down = np.full_like(vctrl, 40e-6)
    both = np.where(vctrl > 0.56, 20e-6, 0.2e-6)
    assert pump.mismatch_pct(vctrl, both, down, 0.15, 0.55) == pytest.approx(0.5)


def test_mismatch_worst_in_either_order():
    vctrl = np.linspace(0.15, 0.55, 5)
    down = np.full(5, 40e-6)
    rising = np.array([0.1, 0.2, 0.3, 0.4, 0.8]) * 1e-6
    assert pump.mismatch_pct(vctrl, rising, down, 0.15, 0.55) == pytest.approx(2.0)
    assert pump.mismatch_pct(vctrl, rising[::-1], down, 0.15, 0.55) == pytest.approx(2.0)


@pytest.mark.parametrize("vctrl, both, down", [
    (np.linspace(0.6, 0.7, 3), np.zeros(3), np.ones(3)),       # window empty
    (np.linspace(0.1, 0.6, 3), np.zeros(2), np.ones(3)),       # lengths differ
    (np.linspace(0.1, 0.6, 3), np.zeros(3), np.zeros(3)),      # no down current
    (np.linspace(0.1, 0.6, 3), np.full(3, np.nan), np.ones(3)),
])
def test_mismatch_bad_input_fails(vctrl, both, down):
    with pytest.raises(ValueError):
        pump.mismatch_pct(vctrl, both, down, 0.15, 0.55)


# -----------------------------------------------------------------------------
# Pulses and charge
# -----------------------------------------------------------------------------

def square(width, period=3.2e-9, count=3, step=0.5 * PS, rise=1e-9):
    t = np.arange(0, count * period, step)
    phase = (t - rise) % period
    return t, np.where((t >= rise) & (phase < width), 0.7, 0.0)


def test_pulse_width_known():
    t, v = square(40 * PS)
    widths = pump.pulse_widths(t, v, 0.35)
    assert widths.size == 3
    assert widths == pytest.approx(40 * PS, abs=1 * PS)


def test_pulse_width_inverted_signal_reads_the_low_time():
    t, v = square(40 * PS)
    widths = pump.pulse_widths(t, 0.7 - v, 0.35)
    assert widths[0] == pytest.approx(3.2e-9 - 40 * PS, abs=1 * PS)


def test_pulse_width_without_pulse_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        pump.pulse_widths(t, np.zeros_like(t), 0.35)


def test_charge_known():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t > 1e-9) & (t < 2e-9), 40e-6, 0.0)
    assert pump.charge(t, i, 0.5e-9, 3.5e-9) == pytest.approx(40e-15, rel=2e-3)
    assert pump.charge(t, -i, 0.5e-9, 3.5e-9) == pytest.approx(-40e-15, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_charge_window_outside_record_fails(start, stop):
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        pump.charge(t, np.zeros_like(t), start, stop)


# -----------------------------------------------------------------------------
# Dead zone
# -----------------------------------------------------------------------------

ICP = 40e-6
OFFSETS = np.array([1, 2, 5]) * PS


def test_dead_zone_linear_pump_has_none_down_to_the_smallest_offset():
    zero = 0.2e-15
    early, late = zero + ICP * OFFSETS, zero - ICP * OFFSETS
    assert pump.dead_zone(OFFSETS, early, late, zero, ICP) == pytest.approx(1 * PS)


def test_dead_zone_flat_below_two_ps():
    gain = np.where(OFFSETS < 2 * PS, 0.1, 1.0)
    early, late = ICP * gain * OFFSETS, -ICP * gain * OFFSETS
    assert pump.dead_zone(OFFSETS, early, late, 0.0, ICP) == pytest.approx(2 * PS)


def test_dead_zone_one_sided_failure_counts():
    early = ICP * OFFSETS
    late = -ICP * OFFSETS * np.where(OFFSETS < 5 * PS, 0.2, 1.0)
    assert pump.dead_zone(OFFSETS, early, late, 0.0, ICP) == pytest.approx(5 * PS)
    assert pump.dead_zone(OFFSETS[::-1], early[::-1], late[::-1], 0.0, ICP) == pytest.approx(5 * PS)


def test_dead_zone_swapped_sign_fails():
    early, late = -ICP * OFFSETS, ICP * OFFSETS
    with pytest.raises(ValueError):
        pump.dead_zone(OFFSETS, early, late, 0.0, ICP)


def test_dead_zone_bad_input_fails():
    with pytest.raises(ValueError):
        pump.dead_zone(OFFSETS, ICP * OFFSETS, -ICP * OFFSETS[:2], 0.0, ICP)
    with pytest.raises(ValueError):
        pump.dead_zone(OFFSETS, ICP * OFFSETS, -ICP * OFFSETS, 0.0, 0.0)


# -----------------------------------------------------------------------------
# Ripple at the reference frequency
# -----------------------------------------------------------------------------

def test_fundamental_of_a_tone_on_a_ramp():
    period = 3.2e-9
    t = np.linspace(0, 3 * period, 3001)
    v = 0.35 + 2e-3 * t / period + 0.5e-3 * np.sin(2 * np.pi * t / period + 0.3)
    assert pump.fundamental(t, v, period, period) == pytest.approx(0.5e-3, rel=0.01)


def test_fundamental_ignores_the_second_harmonic():
    period = 3.2e-9
    t = np.linspace(0, 2 * period, 4001)
    v = 0.2e-3 * np.cos(2 * np.pi * t / period) + 1e-3 * np.cos(4 * np.pi * t / period)
    assert pump.fundamental(t, v, 0.5 * period, period) == pytest.approx(0.2e-3, rel=0.02)


def test_fundamental_window_outside_record_fails():
    t = np.linspace(0, 3e-9, 301)
    with pytest.raises(ValueError):
        pump.fundamental(t, np.zeros_like(t), 1e-9, 3.2e-9)


# -----------------------------------------------------------------------------
# Restart
# -----------------------------------------------------------------------------

def pulse_train(starts, width=40 * PS, stop=10e-9):
    t = np.arange(0, stop, 1 * PS)
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = 0.7
    return t, v


def test_stale_pulses_none_when_clean():
    t, up = pulse_train([4.2e-9])
    _, dn = pulse_train([4.4e-9])
    assert pump.stale_pulses(t, up, dn, 0.35, 2.1e-9, 4.2e-9 - 1 * PS) == 0


def test_stale_pulses_counts_both_outputs():
    t, up = pulse_train([2.5e-9, 4.2e-9])
    _, dn = pulse_train([3.0e-9, 4.4e-9])
    assert pump.stale_pulses(t, up, dn, 0.35, 2.1e-9, 4.1e-9) == 2


def test_stale_pulses_without_later_up_fails():
    t, up = pulse_train([])
    _, dn = pulse_train([4.4e-9])
    with pytest.raises(ValueError):
        pump.stale_pulses(t, up, dn, 0.35, 2.1e-9, 4.1e-9)


# -----------------------------------------------------------------------------
# RC trim codes
# -----------------------------------------------------------------------------

def test_trim_factor_ends_and_step():
    assert pump.trim_factor(0) == pytest.approx(0.64)
    assert pump.trim_factor(15) == pytest.approx(1.4804, abs=1e-4)
    assert pump.trim_factor(9) / pump.trim_factor(8) == pytest.approx(1.0575)


@pytest.mark.parametrize("code", [-1, 16, 2.5])
def test_trim_factor_outside_range_fails(code):
    with pytest.raises(ValueError):
        pump.trim_factor(code)


def test_best_code_is_nearest_zero_in_either_order():
    codes = [13, 14, 15]
    errors = [0.087, 0.029, -0.027]
    assert pump.best_code(codes, errors) == 15
    assert pump.best_code(codes[::-1], errors[::-1]) == 15


def test_best_code_takes_magnitude_not_sign():
    assert pump.best_code([7, 8], [-0.01, 0.02]) == 7
    assert pump.best_code([7, 8], [0.02, -0.01]) == 8


def test_best_code_bad_input_fails():
    with pytest.raises(ValueError):
        pump.best_code([1, 2], [0.1])
    with pytest.raises(ValueError):
        pump.best_code([1, 2], [0.1, np.nan])
    with pytest.raises(ValueError):
        pump.best_code([], [])


# -----------------------------------------------------------------------------
# Unpark
# -----------------------------------------------------------------------------

PERIOD = 3.2e-9


def leg_currents(up_steps, release=4e-9, stop=30e-9, down=40e-6):
    # up_steps: (time after release, relative up error) from that time on
    t = np.arange(0, stop, 1 * PS)
    up = np.full_like(t, down)
    for after, error in up_steps:
        up[t >= release + after] = down * (1 + error)
    return t, -up, np.full_like(t, down)


def test_unpark_mismatch_known_step():
    t, up, down = leg_currents([(0.0, 0.2), (2 * PERIOD, 0.01)])
    first, settled = pump.unpark_mismatch(t, up, down, 4e-9, 10e-9, PERIOD)
    assert first == pytest.approx(20.0, rel=1e-3)
    assert settled == pytest.approx(1.0, rel=1e-3)


def test_unpark_mismatch_late_error_of_either_sign():
    for error in (0.05, -0.05):
        t, up, down = leg_currents([(5 * PERIOD, error)])
        first, settled = pump.unpark_mismatch(t, up, down, 4e-9, 10e-9, PERIOD)
        assert first == pytest.approx(0.0, abs=1e-9)
        assert settled == pytest.approx(5.0, rel=1e-3)


def test_unpark_mismatch_ignores_a_slow_start_inside_the_wait():
    t, up, down = leg_currents([(0.0, -0.5), (3 * PERIOD, 0.0)])
    first, settled = pump.unpark_mismatch(t, up, down, 4e-9, 10e-9, PERIOD)
    assert first == pytest.approx(-50.0, rel=1e-3)
    assert settled == pytest.approx(0.0, abs=1e-9)


def test_unpark_mismatch_short_record_fails():
    t, up, down = leg_currents([], stop=12e-9)
    with pytest.raises(ValueError):
        pump.unpark_mismatch(t, up, down, 4e-9, 10e-9, PERIOD)


def test_unpark_mismatch_without_down_current_fails():
    t, up, down = leg_currents([])
    with pytest.raises(ValueError):
        pump.unpark_mismatch(t, up, np.zeros_like(down), 4e-9, 10e-9, PERIOD)


# -----------------------------------------------------------------------------
# Model interface
# -----------------------------------------------------------------------------

def missing_kit_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.include /nokit/models/none.pm\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return ngspice.Corner(name="tt", process="tt", vdd=0.7, temp=25,
                          params={"rscale": 1.0, "cscale": 1.0, "cw": 0.15e-15, "sigvt1": 0.034},
                          header=header, netlist=netlist, folder=tmp_path / "run")


def test_measure_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(ngspice.SimulationError):
        pump.measure(missing_kit_corner(tmp_path), 8)


def pulses(t, starts, width, vdd=0.7):
    wave = np.zeros_like(t)
    for start in starts:
        wave[(t >= start) & (t < start + width)] = vdd
    return wave


def test_reset_width_is_the_mean_of_the_last_pulses_in_the_window():
    t = np.arange(0, 10e-9, 0.5 * PS)
    up = pulses(t, (1e-9, 4.2e-9, 7.4e-9), 44 * PS)
    dn = pulses(t, (1e-9, 4.2e-9, 7.4e-9), 40 * PS)
    # a wide earlier pulse outside the window is not read
    up = np.maximum(up, pulses(t, (2e-9,), 300 * PS))
    width = pump.reset_width(t, up, dn, 0.35, 5.8e-9, 9e-9)
    assert width == pytest.approx(42 * PS, abs=1 * PS)
    # in the other order of up and down the mean is the same
    assert pump.reset_width(t, dn, up, 0.35, 5.8e-9, 9e-9) == pytest.approx(width)


def test_reset_width_fails_without_a_pulse_or_outside_the_record():
    t = np.arange(0, 10e-9, 0.5 * PS)
    up = pulses(t, (7.4e-9,), 40 * PS)
    with pytest.raises(ValueError):
        pump.reset_width(t, up, np.zeros_like(t), 0.35, 5.8e-9, 9e-9)
    with pytest.raises(ValueError):
        pump.reset_width(t, up, up, 0.35, 8e-9, 12e-9)


def test_measure_returns_the_reset_width(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "pump_dc", lambda *a, **k: {8: {"up": 40e-6, "mismatch": 0.5}})
    monkeypatch.setattr(pump, "filter_resistance", lambda *a, **k: {8: {"ohm": 1.2e3}})
    t = np.arange(0, 10e-9, 0.5 * PS)
    edges = [1e-9 + k * pump.PERIOD for k in range(3)]

    def run(deck, folder, name):
        assert "fb offset 0 ps" in deck and name == "measure_reset"
        folder.mkdir(parents=True, exist_ok=True)
        rows = np.column_stack([t, np.zeros_like(t), pulses(t, edges, 38 * PS), pulses(t, edges, 42 * PS),
                                np.zeros_like(t)])
        np.savetxt(folder / "pfd_cp.txt", rows, header="time i(vc) v(up) v(dn) i(vddp)", comments="")
        return ""
    monkeypatch.setattr(pump.ngspice, "run", run)
    result = pump.measure(missing_kit_corner(tmp_path), 8)
    assert result["reset_ps"] == pytest.approx(40.0, abs=1.0)
    assert result["up_current"] == 40e-6 and result["resistance"] == 1.2e3


def test_measure_code_outside_range_fails(tmp_path):
    with pytest.raises(ValueError):
        pump.measure(missing_kit_corner(tmp_path), 16)


# -----------------------------------------------------------------------------
# One deck a code
# -----------------------------------------------------------------------------

def test_filter_codes_one_deck_each(tmp_path, monkeypatch):
    calls = []

    def fake(corner, folder, codes, sweep=True, name="lf_dc"):
        calls.append((tuple(codes), sweep, name))
        return {code: {"ohm": 1000.0 + code, "spread": 0.0} for code in codes}

    monkeypatch.setattr(pump, "filter_resistance", fake)
    results = pump.filter_codes(missing_kit_corner(tmp_path), tmp_path, [3, 0, 15])
    assert [codes for codes, _, _ in calls] == [(3,), (0,), (15,)]
    assert len({name for _, _, name in calls}) == 3
    assert not any(sweep for _, sweep, _ in calls)
    assert {code: value["ohm"] for code, value in results.items()} == {3: 1003.0, 0: 1000.0, 15: 1015.0}


def test_pump_codes_one_deck_each(tmp_path, monkeypatch):
    calls = []

    def fake(corner, folder, codes, points=31, name="pump_dc"):
        calls.append((tuple(codes), name))
        return {code: {"up": 40e-6 * (1 + code / 100), "down": 40e-6, "mismatch": 0.1} for code in codes}

    monkeypatch.setattr(pump, "pump_dc", fake)
    results = pump.pump_codes(missing_kit_corner(tmp_path), tmp_path, [0, 8, 15])
    assert [codes for codes, _ in calls] == [(0,), (8,), (15,)]
    assert len({name for _, name in calls}) == 3
    assert results[15]["up"] == pytest.approx(46e-6)
    assert results[0]["up"] == pytest.approx(40e-6)


def test_pump_codes_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(ngspice.SimulationError):
        pump.pump_codes(missing_kit_corner(tmp_path), tmp_path / "run", [8])


# -----------------------------------------------------------------------------
# Run lengths and solver settings
# -----------------------------------------------------------------------------

def tran_stop(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".tran"))
    return float(line.split()[2])


def test_pfd_cp_deck_stop_given_and_default(tmp_path):
    corner = missing_kit_corner(tmp_path)
    assert tran_stop(pump.pfd_cp_deck(corner, 0.0, 8)) == pytest.approx(3 * pump.PERIOD + 0.4e-9)
    assert tran_stop(pump.pfd_cp_deck(corner, 0.0, 8, filtered=True)) == pytest.approx(6 * pump.PERIOD + 0.4e-9)
    assert tran_stop(pump.pfd_cp_deck(corner, 0.0, 8, stop=9.1e-9)) == pytest.approx(9.1e-9)



def test_filter_codes_fall_back_to_one_deck(tmp_path, monkeypatch):
    calls = []

    def fake(corner, folder, codes, sweep=True, name="lf_dc"):
        calls.append(tuple(codes))
        if len(codes) == 1 and codes[0] == 5:
            raise ngspice.SimulationError("singular matrix")
        return {code: {"ohm": 1000.0 + code, "spread": 0.0} for code in codes}

    monkeypatch.setattr(pump, "filter_resistance", fake)
    results = pump.filter_codes(missing_kit_corner(tmp_path), tmp_path, list(range(8)))
    assert calls[-1] == tuple(range(8)) and (5,) in calls
    assert results[7]["ohm"] == 1007.0


def test_filter_codes_fail_when_the_one_deck_fails(tmp_path, monkeypatch):
    def fake(corner, folder, codes, sweep=True, name="lf_dc"):
        raise ngspice.SimulationError("singular matrix")

    monkeypatch.setattr(pump, "filter_resistance", fake)
    with pytest.raises(ngspice.SimulationError):
        pump.filter_codes(missing_kit_corner(tmp_path), tmp_path, [3, 4])
