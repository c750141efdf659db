# =============================================================================
# test_loopgain.py    Linear loop: crossover, margin, phase step
# =============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from loopgain import Loop, margins, phase_step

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
