# =============================================================================
# test_jitter.py    Impulse sensitivity, noise combination and jitter
# =============================================================================

import numpy as np
import pytest

import isf
import jitter
import noise
from loopgain import Loop

LOOP = Loop(icp=40e-6, r=1.2e3, c1=102e-12, c2=5.6e-12, kvco=13e9, n=24, f_reg=177e6)
PERIOD = 1 / 7.5e9


# -----------------------------------------------------------------------------
# Kick shifts and phases
# -----------------------------------------------------------------------------

def edge_trains(shifts, period=PERIOD):
    kicks = isf.schedule(period, start=1e-9, count=len(shifts) // 3)
    plain = 1e-9 + period * np.arange(int((kicks[-1][0] - 1e-9) / period) + 12)
    kicked = plain.copy()
    for (time, _), shift in zip(kicks, shifts):
        kicked[plain > time + period] += shift
    return kicks, plain, kicked


def test_shifts_known_answer():
    shifts = np.linspace(-0.4e-12, 0.5e-12, 6)
    kicks, plain, kicked = edge_trains(shifts)
    found = isf.kick_shifts(kicks, kicked, plain, PERIOD)
    assert np.allclose(found, shifts, atol=1e-16)


def test_shifts_turn_with_swapped_runs():
    shifts = np.array([0.3e-12, -0.1e-12, 0.2e-12])
    kicks, plain, kicked = edge_trains(shifts)
    found = isf.kick_shifts(kicks, plain, kicked, PERIOD)
    assert np.allclose(found, -shifts, atol=1e-16)


def test_shifts_refuse_unmatched_runs():
    kicks, plain, kicked = edge_trains(np.zeros(3))
    with pytest.raises(isf.MeasurementError):
        isf.kick_shifts(kicks, kicked[:-5], plain, PERIOD)
    with pytest.raises(isf.MeasurementError):
        isf.kick_shifts(kicks, kicked + 0.3 * PERIOD, plain, PERIOD)


def test_kick_phases_known_answer():
    reference = 1e-9 + PERIOD * np.arange(50)
    kicks = [(1e-9 + 10.25 * PERIOD - isf.KICK_RISE - isf.KICK_WIDTH / 2, "n1"),
             (1e-9 + 20.75 * PERIOD - isf.KICK_RISE - isf.KICK_WIDTH / 2, "n2")]
    assert np.allclose(isf.kick_phases(kicks, reference), [0.25, 0.75])
    with pytest.raises(isf.MeasurementError):
        isf.kick_phases([(0.5e-9, "n1")], reference)


def test_fourier_fit_known_answer():
    phases = (np.arange(16) * isf.GOLDEN) % 1
    values = 2.0 + 3.0 * np.cos(2 * np.pi * phases) - 1.5 * np.sin(4 * np.pi * phases)
    coefficients = isf.sensitivity(phases, values)
    assert np.allclose(isf.evaluate(coefficients, [0.0, 0.25]), [5.0, 2.0], atol=1e-9)
    rms, dc = jitter.isf_parts(coefficients)
    assert dc == pytest.approx(2.0)
    assert rms == pytest.approx(np.sqrt(4 + 4.5 + 1.125))
    with pytest.raises(isf.MeasurementError):
        isf.sensitivity(phases[:8], values[:8])
    with pytest.raises(isf.MeasurementError):
        isf.sensitivity(phases, np.where(phases > 0.5, np.nan, values))


# -----------------------------------------------------------------------------
# Ring, supply and edges
# -----------------------------------------------------------------------------

def test_ring_device_white_known_answer():
    # Constant sensitivity h and white S: S_phi = h^2 S / (2 pi f)^2
    frequency = np.array([1e5, 1e6])
    h, level = np.full(8, 4e12), np.full(8, 2e-21)
    psd = np.full((8, 2), 2e-21)
    assert np.allclose(noise.ring_device(frequency, h, psd, level),
                       16e24 * 2e-21 / (2 * np.pi * frequency) ** 2)


def test_ring_device_flicker_needs_dc_sensitivity():
    frequency = np.array([1e4])
    phases = (np.arange(32) + 0.5) / 32
    flicker = np.full((32, 1), 1e-18)
    odd = noise.ring_device(frequency, 4e12 * np.sin(2 * np.pi * phases), flicker, np.zeros(32))
    even = noise.ring_device(frequency, 4e12 * (0.5 + np.sin(2 * np.pi * phases)), flicker, np.zeros(32))
    assert odd[0] < 1e-6 * even[0]
    assert even[0] == pytest.approx((2e12) ** 2 * 1e-18 / (2 * np.pi * 1e4) ** 2)
    with pytest.raises(ValueError):
        noise.ring_device(frequency, np.ones(4), flicker, np.zeros(32))


def test_supply_and_edges_known_answer():
    assert noise.supply([1e6], [1e-16], 4e10)[0] == pytest.approx(16e20 * 1e-16 / 1e12)
    # White jitter sampled at rate integrates to (2 pi rate sigma)^2 over 0 to rate / 2
    level = noise.edges([1.0], 1e-12, 312.5e6)[0]
    assert level * 312.5e6 / 2 == pytest.approx((2 * np.pi * 312.5e6 * 1e-12) ** 2)


# -----------------------------------------------------------------------------
# Loop transfers and integration
# -----------------------------------------------------------------------------

def test_transfers_limits():
    transfer = noise.transfers(LOOP, np.array([1e3, 1e9]))
    assert transfer["oscillator"][0] < 1e-6 and transfer["oscillator"][1] == pytest.approx(1, abs=0.01)
    assert transfer["reference"][0] == pytest.approx(24 ** 2, rel=1e-3)
    assert transfer["reference"][1] < 1e-2
    assert noise.open_loop_check(LOOP, noise.offsets()) < 1e-9


def test_integrate_known_answer():
    grid = noise.offsets()
    assert noise.integrate(grid, 1e6 / grid ** 2) == pytest.approx(1e6 * (1 / 1e4 - 1 / 1e8), rel=1e-4)
    carrier = 7.5e9
    assert noise.jitter(grid, np.full(grid.size, 1e-12), carrier) == pytest.approx(
        np.sqrt(1e-12 * (1e8 - 1e4)) / (2 * np.pi * carrier), rel=1e-4)
    with pytest.raises(ValueError):
        noise.integrate(grid, -np.ones(grid.size))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_budget_shares(order):
    grid = noise.offsets()
    levels = {"a": 1e-12, "b": 3e-12}
    result = noise.budget(grid, {name: np.full(grid.size, levels[name]) for name in order}, 7.5e9)
    assert result["share_pct"]["b"] == pytest.approx(75)
    assert result["share_pct"]["a"] == pytest.approx(25)
    assert result["total_s"] == pytest.approx(np.hypot(*result["jitter_s"].values()))
    with pytest.raises(ValueError):
        noise.budget(grid, {}, 7.5e9)


def test_loglog_refuses_short_cover():
    with pytest.raises(ValueError):
        noise.loglog([1e3], [1e4, 1e5], [1.0, 2.0])
    assert noise.loglog([1e4 * np.sqrt(10)], [1e4, 1e5], [1.0, 100.0])[0] == pytest.approx(10)


# -----------------------------------------------------------------------------
# Bench readers
# -----------------------------------------------------------------------------

def test_gains_known_answer():
    found = jitter.gains((7.45e9, 0.460, 7.0e-3), (7.55e9, 0.4625, 7.2e-3), 4e-3)
    assert found["kvco"] == pytest.approx(0.1e9 / 8e-3)
    assert found["k_vreg"] == pytest.approx(0.1e9 / 2.5e-3)
    assert found["r_ring"] == pytest.approx(2.5e-3 / 0.2e-3)
    with pytest.raises(jitter.MeasurementError):
        jitter.gains((7.55e9, 0.4625, 7.2e-3), (7.45e9, 0.460, 7.0e-3), 4e-3)


RING = """.subckt ring vreg vss b0 b1 b2 b3 osc
NP1 n2 n1 vreg vreg pmos_lvt nfin=1000 l=20n
NN1 n2 n1 vss vss nmos_lvt nfin=1000 l=20n
NS10 n2_c0 b0 vss vss nmos_lvt nfin=210 l=20n
NP2 n3 n2 vreg vreg pmos_lvt nfin=1000 l=20n
NN2 n3 n2 vss vss nmos_lvt
+ nfin=1000 l=20n
NP3 n1 n3 vreg vreg pmos_lvt nfin=1000 l=20n
NN3 n1 n3 vss vss nmos_lvt nfin=1000 l=20n
NPO osc n1 vreg vreg pmos_lvt nfin=16 l=20n
.ends
"""


def test_ring_devices_from_netlist():
    devices = jitter.ring_devices(RING)
    assert [device[0] for device in devices] == ["NP1", "NN1", "NP2", "NN2", "NP3", "NN3"]
    assert devices[3] == ("NN2", "nmos_lvt", "n3", "n2", "vss", 1000)
    with pytest.raises(jitter.MeasurementError):
        jitter.ring_devices(RING.replace("NN3 n1", "NN3 n4"))
    with pytest.raises(jitter.MeasurementError):
        jitter.ring_devices(".subckt ldo a b\n.ends\n")


def test_spectrum_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    frequency, psd = jitter.spectrum(good, scale=1e-3)
    assert np.allclose(psd, [4e-12, 1e-12])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 oops\n")
    with pytest.raises(Exception):
        jitter.spectrum(garbled)
    negative = tmp_path / "negative.txt"
    negative.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 -1e-9\n")
    with pytest.raises(jitter.MeasurementError):
        jitter.spectrum(negative)
    with pytest.raises(Exception):
        jitter.spectrum(tmp_path / "missing.txt")
