# =============================================================================
# test_model.py    Loop equations against closed forms
# =============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from loopgain import Loop, margins, phase_step, response

ICP, R, C1, C2, KVCO, N = 40e-6, 1.2e3, 133e-12, 5.6e-12, 12e9, 24
F_REG, F_REF = 170e6, 312.5e6


def third_order(omega, icp=ICP, kvco=KVCO):
    """L(j omega) written out: pump, filter, oscillator, regulator pole, half-period delay."""
    cs = C1 * C2 / (C1 + C2)
    s = 1j * omega
    filter_impedance = (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * cs))
    return (icp * filter_impedance * kvco / (N * s) / (1 + s / (2 * np.pi * F_REG))
            * np.exp(-s / (2 * F_REF)))


def full(**changes):
    values = dict(icp=ICP, r=R, c1=C1, c2=C2, kvco=KVCO, n=N, f_reg=F_REG, f_ref=F_REF)
    values.update(changes)
    return Loop(**values)


def test_open_loop_matches_written_form():
    frequency = np.array([0.3e6, 3.75e6, 40e6])
    assert np.allclose(response(full(), frequency), third_order(2 * np.pi * frequency), rtol=1e-9)


def test_crossover_and_margin_by_hand():
    omega = brentq(lambda w: abs(third_order(w)) - 1, 2 * np.pi * 1e5, 2 * np.pi * 1e9)
    cross, margin, _ = margins(full())
    assert cross == pytest.approx(omega / (2 * np.pi), rel=2e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(third_order(omega))), abs=0.2)


def test_pump_current_and_gain_enter_as_product():
    base = margins(full())[0]
    double_icp = margins(full(icp=2 * ICP))[0]
    double_kvco = margins(full(kvco=2 * KVCO))[0]
    assert double_icp == pytest.approx(double_kvco, rel=1e-3)
    # above the zero |L| falls nearly as 1/f, so the crossover nearly doubles
    assert 1.7 < double_icp / base < 2.1


def second_order_loop():
    return Loop(icp=ICP, r=R, c1=C1, c2=1e-20, kvco=KVCO, n=N, f_ref=1e15)


def natural_and_damping():
    natural = np.sqrt(ICP * KVCO / (N * C1))
    damping = R / 2 * np.sqrt(ICP * KVCO * C1 / N)
    return natural, damping


def test_closed_loop_bandwidth_of_second_order():
    natural, damping = natural_and_damping()
    a = 1 + 2 * damping ** 2
    omega = natural * np.sqrt(a + np.sqrt(a ** 2 + 1))
    assert margins(second_order_loop())[2] == pytest.approx(omega / (2 * np.pi), rel=3e-3)


def test_phase_step_of_second_order():
    natural, damping = natural_and_damping()
    ringing = natural * np.sqrt(1 - damping ** 2)
    times = np.linspace(0, 1.5e-6, 1501)
    expected = np.exp(-damping * natural * times) * (
        np.cos(ringing * times) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * times))
    got = phase_step(second_order_loop(), times, 1.0)
    assert np.max(np.abs(got - expected)) < 2e-3


def test_damped_regulator_matches_its_equivalent_pole():
    natural, damping = 130e6, 0.4
    ringing = margins(full(f_reg=natural, reg_damping=damping))[1]
    single = margins(full(f_reg=natural / (2 * damping)))[1]
    assert ringing == pytest.approx(single, abs=0.3)
    assert single < margins(full(f_reg=np.inf))[1] - 1.0


def test_reference_delay_costs_margin():
    fast = margins(full(f_ref=1e15))
    slow = margins(full())
    lag = 360 * fast[0] / (2 * F_REF)
    assert fast[1] - slow[1] == pytest.approx(lag, abs=0.15)
