# =============================================================================
# test_pump_linearity.py    Incremental pump current against the DC leg
# =============================================================================

import re

import numpy as np
import pytest

import ngspice
import pump
from test_pump import missing_kit_corner

PS = 1e-12
UP = 40e-6
DOWN = 39e-6
STEPS = np.array([-300, -200, -100, -50, 0, 50, 100, 200, 300]) * PS


def linear_pump(offsets, up=UP, down=DOWN, zero=-0.25e-15):
    offsets = np.asarray(offsets, float)
    return zero + np.where(offsets > 0, up, down) * offsets


# -----------------------------------------------------------------------------
# Incremental current
# -----------------------------------------------------------------------------

def test_incremental_currents_known():
    offsets = np.array([0, 50, 100, 200, 300]) * PS
    charges = np.array([0.0, 2.0, 4.2, 8.6, 13.4]) * 1e-15
    assert pump.incremental_currents(offsets, charges) == pytest.approx([40e-6, 44e-6, 44e-6, 48e-6])


def test_incremental_currents_sort_the_offsets_first():
    offsets = np.array([300, 0, 100, 50, 200]) * PS
    charges = linear_pump(offsets)
    assert pump.incremental_currents(offsets, charges) == pytest.approx(np.full(4, UP))


@pytest.mark.parametrize("offsets, charges", [
    (np.array([0.0]), np.array([0.0])),                            # one offset
    (np.array([0.0, 50 * PS]), np.array([0.0])),                   # lengths differ
    (np.array([0.0, 50 * PS, 50 * PS]), np.zeros(3)),              # offset repeats
    (np.array([0.0, 50 * PS]), np.array([0.0, np.nan])),           # garbled charge
])
def test_incremental_currents_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        pump.incremental_currents(offsets, charges)


# -----------------------------------------------------------------------------
# Linearity of each side
# -----------------------------------------------------------------------------

def test_linear_pump_reads_zero_on_both_sides():
    charges = linear_pump(STEPS)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(0, abs=1e-9)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(0, abs=1e-9)


def test_up_current_rising_through_the_pulse():
    # up current 40 uA at the pulse's start, rising 20 uA over 300 ps
    charges = np.where(STEPS > 0, UP * STEPS + 20e-6 / (2 * 300 * PS) * STEPS ** 2, DOWN * STEPS)
    # last step, 200 to 300 ps: 40 + 20 * 500 / 600 = 56.67 uA
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(41.667, rel=1e-4)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(0, abs=1e-9)


def test_twice_the_current_reads_one_hundred_percent():
    charges = linear_pump(STEPS, up=2 * UP, down=DOWN / 2)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(100)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(50)


def test_swapped_sign_reads_two_hundred_percent():
    charges = -linear_pump(STEPS, zero=0.0)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(200)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(200)


def test_worst_step_in_either_order():
    # one step 3 % high and one 1 % low on each side, read in both orders
    offsets = np.array([0, 50, 100, 200, 300]) * PS
    steps = np.array([1.03, 1.0, 0.99, 1.0])
    charges = np.concatenate(([0.0], np.cumsum(UP * steps * np.diff(offsets))))
    assert pump.linearity_pct(offsets, charges, UP, "up") == pytest.approx(3)
    assert pump.linearity_pct(offsets[::-1], charges[::-1], UP, "up") == pytest.approx(3)
    low = np.concatenate(([0.0], np.cumsum(UP * steps[::-1] * np.diff(offsets))))
    assert pump.linearity_pct(offsets, low, UP, "up") == pytest.approx(3)
    assert pump.linearity_pct(-offsets, -low, UP, "down") == pytest.approx(3)


def test_each_side_reads_its_own_offsets():
    charges = np.where(STEPS < 0, 3 * DOWN * STEPS, UP * STEPS)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(0, abs=1e-9)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(200)


@pytest.mark.parametrize("offsets, current, side", [
    (np.array([-100, -50, 0]) * PS, UP, "up"),       # no up offset
    (np.array([0, 50, 100]) * PS, DOWN, "down"),     # no down offset
    (STEPS, 0.0, "up"),                              # no DC current
    (STEPS, np.nan, "down"),
    (STEPS, UP, "both"),
])
def test_linearity_bad_input_fails(offsets, current, side):
    with pytest.raises(ValueError):
        pump.linearity_pct(offsets, linear_pump(offsets), current, side)


def test_linearity_lengths_differ_fails():
    with pytest.raises(ValueError):
        pump.linearity_pct(STEPS, linear_pump(STEPS)[:-1], UP, "up")


# -----------------------------------------------------------------------------
# Stepped run: deck and reading
# -----------------------------------------------------------------------------

def test_stepped_feedback_rises_at_each_offset():
    text = pump.clocks(0.7, np.array([-300, 0, 200]) * PS, 0)
    points = [float(value) for value in re.search(r"vf fs 0 pwl\(([^)]*)\)", text).group(1).split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    rises = ngspice.crossings(times, levels, 0.35, "rise")
    edges = 1e-9 + pump.PERIOD * np.arange(3) + np.array([-300, 0, 200]) * PS
    assert rises == pytest.approx(edges + 7.5 * PS, abs=0.01 * PS)


def test_fixed_feedback_is_one_pulse_source():
    text = pump.clocks(0.7, 100 * PS, 0)
    delay = float(re.search(r"vf fs 0 pulse\(0 0\.7 (\S+) ", text).group(1))
    assert delay == pytest.approx(1.1e-9)
    assert "pwl" not in text


def fake_steps(charges_by_edge, current=40e-6):
    # pump current: one pulse at each ref edge holding the given charge
    def run(deck, folder, name):
        assert "pwl(" in deck
        points = [(0.0, 0.0)]
        for number, amount in enumerate(charges_by_edge):
            start = 1e-9 + number * pump.PERIOD
            width, level = abs(amount) / current, np.sign(amount) * current
            points += [(start, 0.0), (start + 1e-17, level), (start + width, level), (start + width + 1e-17, 0.0)]
        points.append((1e-9 + (len(charges_by_edge) + 1) * pump.PERIOD, 0.0))
        t, i = np.array(points).T
        table = np.column_stack([t, i, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)])
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "pfd_cp.txt", table, header="time i(vc) v(up) v(dn) i(vddp)", comments="")
        return ""
    return run


def test_step_blocks_warm_up_before_each_block():
    sequence, blocks = pump.step_blocks()
    zone, steps = blocks["zone"], blocks["linearity"]
    assert [sequence[k] for k in zone] == [0, 1, 2, 5, -1, -2, -5]
    assert [sequence[k] for k in steps] == list(pump.STEPS_PS)
    assert zone[0] == pump.STEPS_WARM and steps[0] == zone[-1] + 1 + pump.STEPS_WARM
    assert sequence[steps[0] - 1] == pump.STEPS_PS[0]
    assert max(abs(o) for o in sequence[:steps[0] - pump.STEPS_WARM]) == 5


def by_edge(zone, steps, warm=-30e-15):
    # charge at each ref edge of the stepped run; warm-up periods hold a charge never read
    return np.concatenate((np.full(pump.STEPS_WARM, warm), zone, np.full(pump.STEPS_WARM, warm), steps))


def test_step_charges_read_each_period(tmp_path, monkeypatch):
    zone = np.array([0.2, 0.24, 0.28, 0.4, 0.16, 0.12, 0.01]) * 1e-15
    steps = np.array([-12, -8, -4, -2, 0.5, 2, 4, 8, 12]) * 1e-15
    monkeypatch.setattr(ngspice, "run", fake_steps(by_edge(zone, steps)))
    c = missing_kit_corner(tmp_path)
    result = pump.step_charges(c, c.folder, 8)
    offsets, charges, centres = result["linearity"]
    assert offsets == pytest.approx(np.array(pump.STEPS_PS) * PS)
    assert charges == pytest.approx(steps, rel=1e-6)
    offsets, charges, centres = result["zone"]
    assert offsets == pytest.approx(np.array([0, 1, 2, 5, -1, -2, -5]) * PS)
    assert charges == pytest.approx(zone, rel=1e-6)
    assert centres[0] == pytest.approx(1e-9 + pump.STEPS_WARM * pump.PERIOD)


def test_linearity_figures_from_the_stepped_run(tmp_path, monkeypatch):
    offsets = np.array(pump.STEPS_PS) * PS
    steps = np.where(offsets > 0, 1.1, 1.0) * UP * offsets
    monkeypatch.setattr(ngspice, "run", fake_steps(by_edge(np.full(7, 0.1e-15), steps, warm=-12e-15), current=UP))
    c = missing_kit_corner(tmp_path)
    figures = pump.linearity(pump.step_charges(c, c.folder, 8), UP, UP)
    assert figures["icp_up_linearity_pct"] == pytest.approx(10, rel=1e-4)
    assert figures["icp_down_linearity_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["icp_linearity_pct"] == figures["icp_up_linearity_pct"]


def test_step_charges_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_steps(np.zeros(4)))
    c = missing_kit_corner(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        pump.step_charges(c, c.folder, 8)
