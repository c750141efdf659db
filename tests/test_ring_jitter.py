# =============================================================================
# test_ring_jitter.py    Edge jitter, phase noise and noise sizing
# =============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy import signal

import ring_jitter as rj

CASES   = Path(__file__).resolve().parent / "cases"
F0      = 7.5e9
PERIOD  = 1 / F0
SUPPLY  = 0.7


def walk(runs, edges, sigma, rng, reading=0.0):
    """Rising-edge times with a random walk of sigma a cycle, plus white reading noise."""
    sets = []
    for _ in range(runs):
        excess = np.cumsum(rng.normal(0, sigma, edges))
        sets.append(np.arange(edges) * PERIOD + 1e-9 + excess + rng.normal(0, reading, edges))
    return sets


def clock(rises, falls, points=40):
    """Piecewise-linear clock through the given rising and falling edge times (10 ps edges)."""
    time, value = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        time += [rise - 5e-12, rise + 5e-12, fall - 5e-12, fall + 5e-12]
        value += [0.0, SUPPLY, SUPPLY, 0.0]
    return np.array(time), np.array(value)


# -----------------------------------------------------------------------------
# Accumulated jitter and its slope
# -----------------------------------------------------------------------------

def test_random_walk_slope():
    rng = np.random.default_rng(1)
    sigma = 30e-15
    sets = walk(8, 301, sigma, rng)
    jitter = rj.accumulated_jitter(sets, 60)
    c_t, _ = rj.jitter_slope(jitter, rj.mean_period(sets))
    assert c_t == pytest.approx(sigma ** 2 / PERIOD, rel=0.1)
    assert jitter[0] == pytest.approx(sigma, rel=0.1)


def test_reading_noise_goes_to_intercept():
    rng = np.random.default_rng(2)
    sigma, reading = 30e-15, 20e-15
    sets = walk(8, 301, sigma, rng, reading)
    c_t, intercept = rj.jitter_slope(rj.accumulated_jitter(sets, 60), rj.mean_period(sets))
    assert c_t == pytest.approx(sigma ** 2 / PERIOD, rel=0.15)
    assert intercept == pytest.approx(2 * reading ** 2, rel=0.3)


def test_quiet_train_far_below():
    rng = np.random.default_rng(3)
    noisy = rj.accumulated_jitter(walk(4, 301, 30e-15, rng), 100)
    quiet = rj.accumulated_jitter(walk(4, 301, 0.0, rng, 1e-15), 100)
    assert np.all(quiet < 0.1 * noisy)


def test_common_drift_removed():
    # A frequency ramp shared by every seed leaves the spread between seeds alone
    rng = np.random.default_rng(9)
    sigma = 30e-15
    drift = 1e-6 * PERIOD * np.arange(301) ** 2
    sets = [edges + drift for edges in walk(8, 301, sigma, rng)]
    c_t, _ = rj.jitter_slope(rj.accumulated_jitter(sets, 60), rj.mean_period(sets))
    assert c_t == pytest.approx(sigma ** 2 / PERIOD, rel=0.1)
    assert rj.delay_spread(sets[0], 60)[59] > 3 * np.sqrt(60) * sigma


def test_delay_spread_of_one_run():
    edges = np.arange(301) * PERIOD + np.where(np.arange(301) % 2, 10e-15, -10e-15)
    spread = rj.delay_spread(edges, 10)
    assert spread[0] == pytest.approx(20e-15, rel=1e-3)
    assert spread[1] == pytest.approx(0.0, abs=1e-20)


def test_runs_out_of_line_fail():
    rng = np.random.default_rng(10)
    sets = walk(4, 301, 30e-15, rng)
    sets[2] = sets[2][1:]
    with pytest.raises(rj.JitterError):
        rj.accumulated_jitter(sets, 60)
    with pytest.raises(rj.JitterError):
        rj.accumulated_jitter(sets[:1], 60)


def test_rising_edges_read():
    # The random walk is on the rising edges alone; the falling edges are regular.
    rng = np.random.default_rng(4)
    sigma = 50e-15
    rises = walk(1, 301, sigma, rng)[0]
    falls = np.arange(301) * PERIOD + 1e-9 + 0.5 * PERIOD
    time, value = clock(rises, falls)
    edges = rj.rising_edges(time, value, SUPPLY / 2, 0.0)
    np.testing.assert_allclose(edges, rises, atol=1e-18)
    assert rj.delay_spread(edges, 60)[0] == pytest.approx(sigma, rel=0.2)


def test_slope_sign_and_scale():
    jitter = np.sqrt(np.arange(1, 41) * 4e-28)
    c_t, intercept = rj.jitter_slope(jitter, PERIOD)
    assert c_t == pytest.approx(4e-28 / PERIOD, rel=1e-9)
    assert intercept == pytest.approx(0.0, abs=1e-36)


# -----------------------------------------------------------------------------
# Phase noise from c_t
# -----------------------------------------------------------------------------

def test_phase_noise_known():
    assert rj.phase_noise_dbc(1e-17, F0, 1e6) == pytest.approx(10 * np.log10(5.625e-10), abs=1e-9)


def test_phase_noise_against_spectrum():
    # Welch's one-sided density of the walk's phase, halved, against f0^2 c_t / f^2.
    # The increments are white, so their density is read and divided by |1 - exp(-j w T)|^2.
    rng = np.random.default_rng(5)
    sigma, cycles = 40e-15, 2 ** 18
    step = 2 * np.pi * F0 * rng.normal(0, sigma, cycles)
    freq, density = signal.welch(step, fs=F0, nperseg=4096, return_onesided=True)
    keep = (freq > 0.002 * F0) & (freq < 0.05 * F0)
    phase = density[keep] / np.abs(2 * np.sin(np.pi * freq[keep] / F0)) ** 2
    spectrum = 10 * np.log10(phase / 2)
    formula = np.array([rj.phase_noise_dbc(sigma ** 2 / PERIOD, F0, f) for f in freq[keep]])
    assert np.mean(spectrum - formula) == pytest.approx(0.0, abs=10 * np.log10(1.1))


def test_phase_noise_needs_positive_slope():
    with pytest.raises(rj.JitterError):
        rj.phase_noise_dbc(-1e-18, F0, 1e6)
    with pytest.raises(rj.JitterError):
        rj.phase_noise_dbc(1e-18, F0, 0.0)


# -----------------------------------------------------------------------------
# Short or garbled input
# -----------------------------------------------------------------------------

def test_too_short_fails():
    rng = np.random.default_rng(6)
    with pytest.raises(rj.JitterError):
        rj.accumulated_jitter(walk(2, 100, 30e-15, rng), 60)
    with pytest.raises(rj.JitterError):
        rj.accumulated_jitter([], 10)
    with pytest.raises(rj.JitterError):
        rj.delay_spread(np.arange(15) * PERIOD, 10)


def test_garbled_edges_fail():
    rng = np.random.default_rng(7)
    edges = walk(1, 301, 30e-15, rng)[0]
    for bad in (np.where(np.arange(301) == 50, np.nan, edges), edges[::-1]):
        with pytest.raises(rj.JitterError):
            rj.accumulated_jitter([edges, bad], 10)
        with pytest.raises(rj.JitterError):
            rj.delay_spread(bad, 10)


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 200)
    value = SUPPLY / 2 * (1 + np.sin(2 * np.pi * F0 * time))
    with pytest.raises(rj.JitterError):
        rj.rising_edges(time, np.where(time > 5e-10, np.nan, value), SUPPLY / 2, 0.0)
    with pytest.raises(rj.JitterError):
        rj.rising_edges(time[::-1], value, SUPPLY / 2, 0.0)
    with pytest.raises(rj.JitterError):
        rj.rising_edges(time, value[:-1], SUPPLY / 2, 0.0)


# -----------------------------------------------------------------------------
# Noise sizing
# -----------------------------------------------------------------------------

def test_white_level_read():
    freq = np.logspace(3, 11, 81)
    white, corner = 3.1e-12, 1e6
    current = white * np.sqrt(1 + corner / freq)
    level = rj.white_level(freq, current * rj.SENSE, 1e9)
    assert level == pytest.approx(white ** 2 * (1 + 1e-3), rel=1e-3)


def test_white_level_bad_spectrum_fails():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(rj.JitterError):
        rj.white_level(freq, np.full(51, 1e-15), 1e9)
    with pytest.raises(rj.JitterError):
        rj.white_level(freq, np.where(freq > 1e5, 0.0, 1e-15), 1e6)
    with pytest.raises(rj.JitterError):
        rj.white_level(freq[::-1], np.full(51, 1e-15), 1e6)


def test_inverter_devices_found():
    lines = rj.subckt((CASES / "ring_jitter_ring.spice").read_text(), "ring")
    devices = rj.inverter_devices(lines)
    assert [device[0] for device in devices] == ["NP1", "NN1", "NP2", "NN2", "NP3", "NN3"]
    assert devices[0][1:5] == ("n2", "n1", "vreg", "vreg")


def test_missing_device_fails():
    text = (CASES / "ring_jitter_ring.spice").read_text()
    lines = rj.subckt(text.replace("NN2 n3 n2 vss vss nmos_lvt nfin=1000 l=20n\n", ""), "ring")
    with pytest.raises(rj.JitterError):
        rj.inverter_devices(lines)
    with pytest.raises(rj.JitterError):
        rj.subckt(text, "nokit_ring")


# -----------------------------------------------------------------------------
# Stage angle and level table
# -----------------------------------------------------------------------------

def test_angle_matches_atan2():
    rng = np.random.default_rng(8)
    gate, drain = rng.uniform(0, 0.45, 200), rng.uniform(0, 0.45, 200)
    scale = (0.2, 0.25, 0.22, 0.2)
    expected = np.arctan2((drain - 0.22) / 0.2, (gate - 0.2) / 0.25)
    np.testing.assert_allclose(rj.stage_angle(gate, drain, scale), expected, atol=1e-5)


def test_angle_expression_matches():
    scale = (0.2, 0.25, 0.22, 0.2)
    text = rj.angle_expression("n1", "n2", scale)
    for gate, drain in ((0.05, 0.4), (0.4, 0.05), (0.3, 0.3), (0.01, 0.02)):
        value = eval(text.replace("v(n1)", repr(gate)).replace("v(n2)", repr(drain)),
                     {"atan": np.arctan, "sqrt": np.sqrt})
        assert value == pytest.approx(float(rj.stage_angle(gate, drain, scale)), abs=1e-9)


def test_level_table_wraps():
    phase = 2 * np.pi * np.arange(32) / 32
    gate, drain = np.cos(phase), np.cos(phase + 2 * np.pi / 3)
    angles = rj.stage_angle(gate, drain, rj.stage_scale(gate, drain))
    levels = 1 + np.sin(phase)
    table_angles, table_levels = rj.level_table(angles, levels)
    assert np.all(np.diff(table_angles) > 0)
    assert table_angles[0] < -np.pi and table_angles[-1] > np.pi
    assert sorted(table_levels[1:-1]) == sorted(levels)


def test_level_table_folded_path_fails():
    # Gate and drain in phase trace a line, not a loop
    phase = 2 * np.pi * np.arange(32) / 32
    wave = np.cos(phase)
    with pytest.raises(rj.JitterError):
        rj.level_table(rj.stage_angle(wave, wave, rj.stage_scale(wave, wave)), np.ones(32))
