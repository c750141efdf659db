# =============================================================================
# test_osc.py    Band table figures and ring frequency measurement
# =============================================================================

import math

import numpy as np
import pytest

import osc

GRID = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
LOW, HIGH, VMID = 0.2, 0.4, 0.3


def table(*rows):
    return np.array(rows, float)


# Three bands, 1 GHz/V each over the window; the outer points lie outside it
BANDS = table([9.0, 8.0, 8.2, 8.4, 9.9],
              [7.0, 7.7, 7.9, 8.1, 9.0],
              [1.0, 7.4, 7.6, 7.8, 7.9])


# -----------------------------------------------------------------------------
# Cover
# -----------------------------------------------------------------------------

def test_cover_uses_only_the_window():
    assert osc.cover(GRID, BANDS, LOW, HIGH) == pytest.approx((7.4, 8.4))


def test_cover_finds_extremes_in_any_band_order():
    assert osc.cover(GRID, BANDS[::-1], LOW, HIGH) == pytest.approx((7.4, 8.4))
    assert osc.cover(GRID, BANDS[[1, 0, 2]], LOW, HIGH) == pytest.approx((7.4, 8.4))


# -----------------------------------------------------------------------------
# Overlap
# -----------------------------------------------------------------------------

def test_overlap_known_answer():
    # 7.7..8.1 against 8.0..8.4 shares 0.1 GHz; 7.4..7.8 against 7.7..8.1 shares 0.1 GHz
    expected = min(100 * 0.1 / 7.75, 100 * 0.1 / 8.05)
    assert osc.overlap_min(GRID, BANDS, LOW, HIGH) == pytest.approx(expected)


def test_overlap_does_not_depend_on_band_order():
    forward = osc.overlap_min(GRID, BANDS, LOW, HIGH)
    assert osc.overlap_min(GRID, BANDS[::-1], LOW, HIGH) == pytest.approx(forward)
    assert osc.overlap_min(GRID, BANDS[[2, 0, 1]], LOW, HIGH) == pytest.approx(forward)


def test_overlap_picks_the_smaller_of_unequal_pairs_either_way():
    wide = table([0, 8.0, 8.2, 8.4, 0], [0, 7.6, 7.9, 8.2, 0], [0, 7.4, 7.6, 7.8, 0]) + 1e-3
    # 0.2 GHz shared at 8.1 GHz, 0.2 GHz at 7.7 GHz
    expected = min(100 * 0.2 / 8.1, 100 * 0.2 / 7.7)
    assert osc.overlap_min(GRID, wide, LOW, HIGH) == pytest.approx(expected, rel=1e-3)
    narrow_top = wide.copy()
    narrow_top[0, 1:4] += 0.15
    assert osc.overlap_min(GRID, narrow_top, LOW, HIGH) == pytest.approx(100 * 0.05 / 8.175, rel=1e-2)
    narrow_bottom = wide.copy()
    narrow_bottom[2, 1:4] -= 0.15
    assert osc.overlap_min(GRID, narrow_bottom, LOW, HIGH) == pytest.approx(100 * 0.05 / 7.625, rel=1e-2)


def test_gap_between_bands_is_negative():
    gap = BANDS.copy()
    gap[0, 1:4] += 0.5   # 8.5..8.9 leaves 0.4 GHz after 8.1
    assert osc.overlap_min(GRID, gap, LOW, HIGH) == pytest.approx(-100 * 0.4 / 8.3)


def test_band_inside_another_does_not_hide_a_gap():
    nested = table([0, 8.6, 8.8, 9.0, 0], [0, 7.0, 7.5, 8.0, 0], [0, 7.2, 7.3, 7.4, 0]) + 1e-3
    # 7.0..8.0 holds 7.2..7.4; the next band starts 0.6 GHz above 8.0
    assert osc.overlap_min(GRID, nested, LOW, HIGH) == pytest.approx(-100 * 0.6 / 8.3, rel=1e-3)


# -----------------------------------------------------------------------------
# Monotonic
# -----------------------------------------------------------------------------

def test_monotonic_when_every_step_falls():
    assert osc.monotonic(GRID, BANDS, VMID) == 1


def test_swapped_band_order_is_not_monotonic():
    assert osc.monotonic(GRID, BANDS[[1, 0, 2]], VMID) == 0
    assert osc.monotonic(GRID, BANDS[::-1], VMID) == 0


def test_equal_neighbours_are_not_monotonic():
    flat = BANDS.copy()
    flat[1] = flat[2]
    assert osc.monotonic(GRID, flat, VMID) == 0


def test_monotonic_reads_vmid_between_grid_points():
    # bands cross between 0.3 and 0.4: at 0.35 band 1 is already above band 0
    crossing = table([0, 8.0, 8.2, 8.4, 0], [0, 7.0, 7.8, 9.0, 0]) + 1e-3
    assert osc.monotonic(GRID, crossing, 0.3) == 1
    assert osc.monotonic(GRID, crossing, 0.39) == 0


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def test_find_point_interpolates_vctrl_and_slope():
    band, vctrl, kvco = osc.find_point(GRID, BANDS, 7.75, 0.22)
    assert band == 1
    assert vctrl == pytest.approx(0.225)
    assert kvco == pytest.approx(2.0)


def test_find_point_prefers_the_band_nearest_vmid():
    # 7.8 GHz: band 1 at 0.25 V, band 2 at 0.4 V
    assert osc.find_point(GRID, BANDS, 7.8, VMID)[:2] == pytest.approx((1, 0.25))
    assert osc.find_point(GRID, BANDS, 7.8, 0.38)[:2] == pytest.approx((2, 0.4))


def test_find_point_out_of_reach_raises():
    with pytest.raises(ValueError):
        osc.find_point(GRID, BANDS, 12.0, VMID)


# -----------------------------------------------------------------------------
# Garbled tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("grid, freq", [
    (GRID, BANDS[:, :4]),
    (GRID[::-1], BANDS),
    (GRID, BANDS[:1]),
    (GRID, np.where(BANDS == 8.0, np.nan, BANDS)),
    (GRID, np.where(BANDS == 8.0, 0.0, BANDS)),
    (GRID, BANDS.ravel()),
])
def test_garbled_table_raises(grid, freq):
    with pytest.raises(ValueError):
        osc.cover(grid, freq, LOW, HIGH)
    with pytest.raises(ValueError):
        osc.overlap_min(grid, freq, LOW, HIGH)
    with pytest.raises(ValueError):
        osc.monotonic(grid, freq, VMID)


def test_window_without_points_raises():
    with pytest.raises(ValueError):
        osc.cover(GRID, BANDS, 0.42, 0.48)


def test_vmid_outside_grid_raises():
    with pytest.raises(ValueError):
        osc.monotonic(GRID, BANDS, 0.6)


# -----------------------------------------------------------------------------
# Band bits in the deck
# -----------------------------------------------------------------------------

def evaluate_bits(text, band):
    levels = []
    for line in text.splitlines():
        expression = line[line.index("{") + 1:line.rindex("}")]
        levels.append(eval(expression, {"floor": math.floor, "band": band}))
    return levels


def test_band_bits_are_binary_lsb_first():
    text = osc.band_bits(0.7)
    assert [line.split()[1] for line in text.splitlines()] == ["b0", "b1", "b2", "b3"]
    for band in range(16):
        expected = [0.7 * ((band >> bit) & 1) for bit in range(4)]
        assert evaluate_bits(text, band) == pytest.approx(expected)


def test_band_bits_for_an_odd_code_stay_at_vdd():
    assert evaluate_bits(osc.band_bits(0.665), 7) == pytest.approx([0.665, 0.665, 0.665, 0.0])


# -----------------------------------------------------------------------------
# Frequency from a waveform
# -----------------------------------------------------------------------------

def clock(period, stop, duty=0.5, step=1e-12, start=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - start) / period) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def test_frequency_of_a_sine():
    time = np.arange(0.0, 4.5e-9, 1e-12)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / 133.3e-12)
    assert osc.frequency(time, wave, 0.35) == pytest.approx(1 / 133.3e-12, rel=1e-5)


def test_frequency_of_a_square_wave_with_short_pulses():
    time, wave = clock(150e-12, 4.5e-9, duty=0.3)
    assert osc.frequency(time, wave, 0.35) == pytest.approx(1 / 150e-12, rel=1e-3)


def test_frequency_ignores_the_start_up():
    time, wave = clock(150e-12, 4.5e-9)
    early = time < osc.T_SETTLE
    wave[early] = np.where(((time[early] / 400e-12) % 1) < 0.5, 0.7, 0.0)
    assert osc.frequency(time, wave, 0.35) == pytest.approx(1 / 150e-12, rel=1e-3)


def test_frequency_with_too_few_edges_raises():
    time, wave = clock(1e-9, 4.5e-9)
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, wave, 0.35)


def test_frequency_with_a_missing_pulse_raises():
    time, wave = clock(150e-12, 4.5e-9)
    wave[(time > 3.0e-9) & (time < 3.16e-9)] = 0.0
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, wave, 0.35)


def test_frequency_of_a_flat_line_raises():
    time = np.arange(0.0, 4.5e-9, 1e-12)
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, np.full_like(time, 0.7), 0.35)


def test_slow_stop_leaves_room_for_enough_edges():
    time, wave = clock(1e-9, 4.5e-9)
    stop = osc.slow_stop(time, wave, 0.35)
    assert stop == pytest.approx(osc.T_SETTLE + 1.2 * (osc.MIN_EDGES + 1) * 1e-9, abs=0.1e-9)
    assert stop == pytest.approx(round(stop / 1e-10) * 1e-10, abs=1e-15)


def test_slow_stop_without_two_edges_runs_long():
    time = np.arange(0.0, 4.5e-9, 1e-12)
    assert osc.slow_stop(time, np.where(time > 3e-9, 0.7, 0.0), 0.35) == osc.T_LONG
