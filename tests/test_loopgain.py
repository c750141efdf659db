# =============================================================================
# test_loopgain.py    Linear loop: crossover, margin, phase step and ramp
# =============================================================================

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

from loopgain import Loop, margins, open_loop, phase_ramp, phase_step

NOMINAL = Loop(icp=40e-6, r=1.2e3, c1=133e-12, c2=5.6e-12, kvco=12e9, n=24)


def test_second_order_known_answer():
    # With C2 and every delay negligible, |L| = Icp Kvco sqrt(1 + (w R C1)^2) / (N w^2 C1)
    loop = Loop(icp=40e-6, r=1.2e3, c1=133e-12, c2=1e-18, kvco=12e9, n=24, f_ref=1e15)
    magnitude = lambda w: 40e-6 * 12e9 * np.hypot(1, w * 1.2e3 * 133e-12) / (24 * w**2 * 133e-12)
    omega = brentq(lambda w: magnitude(w) - 1, 1e6, 1e9)
    cross, phase_margin, _ = margins(loop)
    assert abs(cross / (omega / (2 * np.pi)) - 1) < 2e-3
    assert abs(phase_margin - np.degrees(np.arctan(omega * 1.2e3 * 133e-12))) < 0.3


def test_nominal_loop_near_plan():
    cross, phase_margin, bandwidth = margins(NOMINAL)
    assert 3.4e6 < cross < 4.1e6
    assert 58 < phase_margin < 66
    assert 5e6 < bandwidth < 6.5e6


def test_gain_moves_crossover_the_right_way():
    low = margins(Loop(**{**NOMINAL.__dict__, "kvco": 6e9}))[0]
    high = margins(Loop(**{**NOMINAL.__dict__, "kvco": 24e9}))[0]
    assert low < margins(NOMINAL)[0] < high
    assert high / low > 2.5


def test_phase_step_starts_at_step_and_decays():
    times = np.linspace(0, 2e-6, 4001)
    error = phase_step(NOMINAL, times, 50e-12)
    assert abs(error[0] - 50e-12) < 1e-15
    assert abs(error[-1]) < 0.2e-12
    assert error.min() < 0
    assert np.all(np.sign(phase_step(NOMINAL, times, -50e-12)) == -np.sign(error))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        margins(Loop(icp=1e-15, r=1.2e3, c1=133e-12, c2=5.6e-12, kvco=12e9, n=24))


# Sampling delay in the time domain
FF_HOT = Loop(icp=37.2e-6, r=1.5e3, c1=81.6e-12, c2=4.48e-12, kvco=9.6e9, n=24, f_reg=175.6e6)


def delay_line(loop, times, ramp, slices=256):
    """Error of the loop with an exact half-period delay, stepped at tau / slices."""
    tau = 1 / (2 * loop.f_ref)
    step = tau / slices
    a, b, c, d = signal.tf2ss(*open_loop(loop))
    a, b, c, d, _ = signal.cont2discrete((a, b, c, d), step, method="zoh")
    count = int(np.ceil(times[-1] / step)) + 2
    grid = np.arange(count) * step
    source = grid if ramp else np.ones(count)
    state, error, delayed = np.zeros((a.shape[0], 1)), np.zeros(count), np.zeros(count + slices)
    for index in range(count):
        error[index] = source[index] - (c @ state).item()
        delayed[index + slices] = error[index]
        state = a @ state + b * delayed[index]
    return np.interp(times, grid, error)


def test_phase_step_matches_a_delay_line():
    times = np.arange(120) * 3.2e-9
    exact = delay_line(FF_HOT, times, ramp=False)
    assert np.max(np.abs(phase_step(FF_HOT, times, 1.0) - exact)) < 5e-4
    undelayed = phase_step(Loop(**{**FF_HOT.__dict__, "f_ref": 1e15}), times, 1.0)
    assert np.max(np.abs(undelayed - exact)) > 0.02


def test_phase_ramp_matches_a_delay_line():
    times = np.arange(120) * 3.2e-9
    exact = delay_line(FF_HOT, times, ramp=True)
    ramp = phase_ramp(FF_HOT, times)
    assert np.max(np.abs(ramp - exact)) < 5e-4 * np.max(np.abs(exact))
    undelayed = phase_ramp(Loop(**{**FF_HOT.__dict__, "f_ref": 1e15}), times)
    assert np.max(np.abs(undelayed - exact)) > 0.02 * np.max(np.abs(exact))


def test_phase_ramp_starts_at_unit_slope_and_settles():
    times = np.arange(400) * 3.2e-9
    ramp = phase_ramp(FF_HOT, times)
    assert ramp[0] == pytest.approx(0, abs=1e-15)
    assert ramp[1] == pytest.approx(3.2e-9, rel=0.01)
    assert abs(ramp[-1]) < 1e-3 * np.max(np.abs(ramp))
