# =============================================================================
# test_lockmeasure.py    Phase error, settling, lock and spur measures
# =============================================================================

import numpy as np
import pytest

import lockmeasure as lm

PERIOD = 3.2e-9


def reference(count=200):
    return np.arange(1, count + 1) * PERIOD


# Phase error
def test_phase_error_sign_and_size():
    ref = reference()
    _, lag = lm.phase_errors(ref, ref + 50e-12, PERIOD)
    _, lead = lm.phase_errors(ref, ref - 50e-12, PERIOD)
    assert np.allclose(lag, 50e-12) and np.allclose(lead, -50e-12)


def test_phase_error_drops_unpaired_edges():
    ref = reference(10)
    fb = np.concatenate([[0.01e-9], ref + 20e-12, [ref[-1] + 2 * PERIOD]])
    times, errors = lm.phase_errors(ref, fb, PERIOD)
    assert errors.size == 10 and np.allclose(errors, 20e-12)


@pytest.mark.parametrize("bad", [[1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 3e-9]])
def test_phase_error_garbled_fails(bad):
    with pytest.raises(lm.MeasureError):
        lm.phase_errors(reference(), bad, PERIOD)


# Settling
def test_settling_of_known_decay():
    times = reference()
    errors = 50e-12 * np.exp(-times / 100e-9)
    settle, final, count = lm.settling(times, errors, 1e-12, 10)
    # 50 exp(-t/100 ns) meets the final value plus 1 ps near 382 ns
    assert abs(final - errors[-10:].mean()) < 1e-18
    assert abs(settle - 100e-9 * np.log(50e-12 / (1e-12 + final))) < PERIOD
    assert count >= 10


def test_settling_finds_late_excursion():
    times = reference()
    errors = np.zeros(times.size)
    errors[150] = 3e-12
    settle, _, _ = lm.settling(times, errors, 1e-12, 10)
    assert settle == times[151]


def test_settling_too_short_is_none():
    times = reference(40)
    errors = np.zeros(times.size)
    errors[-5] = 5e-12
    settle, _, count = lm.settling(times, errors, 1e-12, 10)
    assert settle is None and count == 4


def test_period_error_from_slope():
    times = reference()
    drift = 1e-5 * (times - times[0])
    assert abs(lm.period_error_ppm(times, drift, PERIOD) - 10) < 1e-6
    assert abs(lm.period_error_ppm(times, -drift, PERIOD) + 10) < 1e-6


# Closing frequency offset
def divided_edges(offset, start=210e-12, count=6):
    """Feedback edges of an oscillator running `offset` fast, first edge `start` behind the reference."""
    return PERIOD + start + np.arange(count) * PERIOD / (1 + offset)


@pytest.mark.parametrize("offset", [-4529e-6, 1497e-6])
def test_closing_offset_of_a_free_oscillator(offset):
    times, errors = lm.phase_errors(reference(10), divided_edges(offset), PERIOD)
    assert lm.closing_offset(times[:2], errors[:2], PERIOD) == pytest.approx(offset, rel=0.01)


def test_closing_offset_reads_the_first_period_only():
    fb = divided_edges(-4529e-6)
    fb[2:] += 40e-12
    times, errors = lm.phase_errors(reference(10), fb, PERIOD)
    assert lm.closing_offset(times[:2], errors[:2], PERIOD) == pytest.approx(-4529e-6, rel=0.01)


@pytest.mark.parametrize("times, errors", [
    ([PERIOD], [50e-12]),
    ([PERIOD, 2 * PERIOD], [50e-12]),
    ([PERIOD, 2 * PERIOD], [50e-12, np.nan]),
    ([2 * PERIOD, PERIOD], [50e-12, 60e-12]),
    ([PERIOD, 3 * PERIOD], [50e-12, 60e-12]),
])
def test_closing_offset_garbled_fails(times, errors):
    with pytest.raises(lm.MeasureError):
        lm.closing_offset(times, errors, PERIOD)


# Spur
def sideband_edges(amplitude, ratio=24, cycles=20, harmonic=1):
    period = PERIOD / ratio
    count = np.arange(ratio * cycles + 1)
    return 1e-9 + count * period + amplitude * np.sin(2 * np.pi * harmonic * count / ratio)


def test_spur_known_modulation():
    amplitude = 1.06e-12
    beta = 2 * np.pi * amplitude / (PERIOD / 24)
    expected = 20 * np.log10(beta / 2)
    assert abs(lm.spur_dbc(sideband_edges(amplitude), 24) - expected) < 0.05
    assert abs(lm.spur_dbc(sideband_edges(2 * amplitude), 24) - expected - 6.02) < 0.05


def test_spur_ignores_second_harmonic():
    assert lm.spur_dbc(sideband_edges(1e-12, harmonic=2), 24) < -150


def test_spur_needs_two_periods():
    with pytest.raises(lm.MeasureError):
        lm.spur_dbc(sideband_edges(1e-12, cycles=1), 24)


# Tuning point
def test_interpolate_tuning_point():
    import tworun
    vctrl, slope = tworun.interpolate([0.25, 0.35, 0.45], [6.0, 7.2, 8.0], 7.5)
    assert abs(slope - 8.0) < 1e-9
    assert abs(vctrl - (0.35 + 0.3 / 8.0)) < 1e-9
    vctrl, slope = tworun.interpolate([0.25, 0.35, 0.45], [6.0, 7.2, 8.0], 6.6)
    assert abs(slope - 12.0) < 1e-9 and abs(vctrl - 0.3) < 1e-9


@pytest.mark.parametrize("freq", [[8.0, 7.2, 6.0], [6.0, 6.5, 7.0], [6.0, np.nan, 8.0]])
def test_interpolate_rejects_bad_curves(freq):
    import tworun
    with pytest.raises(lm.MeasureError):
        tworun.interpolate([0.25, 0.35, 0.45], freq, 7.5)


# Count and correction in the ten cycles
def test_periods_counted_known():
    out = np.arange(0, 24 * 12 + 1) * (PERIOD / 24) + 1e-9
    fb = out[::24][:10] + 20e-12
    assert list(lm.periods_counted(fb, out)) == [24] * 9


def test_periods_counted_sees_a_dropped_edge():
    out = np.arange(0, 24 * 12 + 1) * (PERIOD / 24) + 1e-9
    fb = out[::24][:10] + 20e-12
    fb[4] = out[4 * 24 + 1] + 20e-12
    assert list(lm.periods_counted(fb, out)) == [24, 24, 24, 25, 23, 24, 24, 24, 24]


def test_periods_counted_outside_record_fails():
    out = np.arange(0, 100) * (PERIOD / 24)
    with pytest.raises(lm.MeasureError):
        lm.periods_counted([1e-9, 1e-9 + PERIOD, 1e-6], out)


@pytest.mark.parametrize("error, moved, right", [(50e-12, 2e-4, 1), (-50e-12, -2e-4, 1),
                                                 (50e-12, -2e-4, 0), (-50e-12, 2e-4, 0),
                                                 (50e-12, 1e-7, 0)])
def test_correction_sign(error, moved, right):
    assert lm.correction_sign(error, moved) == right


@pytest.mark.parametrize("error, moved", [(1e-12, 2e-4), (np.nan, 2e-4), (50e-12, np.inf)])
def test_correction_sign_unreadable_fails(error, moved):
    with pytest.raises(lm.MeasureError):
        lm.correction_sign(error, moved)
