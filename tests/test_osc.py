# =============================================================================
# test_osc.py    Band table figures and ring frequency measurement
# =============================================================================

import math
from types import SimpleNamespace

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
    time = np.arange(0.0, stop + step / 2, step)
    phase = ((time - start) / period) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def swept_clock(frequency_at, stop, step=1e-12):
    """Square wave whose frequency (Hz) follows frequency_at(time)."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = np.concatenate(([0.0], np.cumsum(frequency_at(time[:-1]) * step)))
    return time, np.where(phase % 1.0 < 0.5, 0.7, 0.0)


def stepped_clock(first, second, change_at, stop, step=1e-12):
    """Clock at period first up to change_at and at period second after it."""
    return swept_clock(lambda t: np.where(t < change_at, 1 / first, 1 / second), stop, step)


def test_frequency_of_a_sine():
    time = np.arange(0.0, 4.5e-9, 1e-12)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * time / 133.3e-12)
    assert osc.frequency(time, wave, 0.35, 1.5e-9, 4.5e-9) == pytest.approx(1 / 133.3e-12, rel=1e-5)


def test_frequency_of_a_square_wave_with_short_pulses():
    time, wave = clock(150e-12, 4.5e-9, duty=0.3)
    assert osc.frequency(time, wave, 0.35, 1.5e-9, 4.5e-9) == pytest.approx(1 / 150e-12, rel=1e-3)


def test_frequency_reads_only_its_window():
    time, wave = stepped_clock(400e-12, 150e-12, 1.5e-9, 4.5e-9)
    assert osc.frequency(time, wave, 0.35, 1.6e-9, 4.5e-9) == pytest.approx(1 / 150e-12, rel=1e-3)
    assert osc.frequency(time, wave, 0.35, 0.0, 1.45e-9) == pytest.approx(1 / 400e-12, rel=1e-3)


def test_frequency_with_too_few_edges_raises():
    time, wave = clock(1e-9, 4.5e-9)
    assert osc.frequency(time, wave, 0.35, 2.5e-9, 4.5e-9) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, wave, 0.35, 2.5e-9, 3.4e-9)


def test_frequency_with_a_missing_pulse_raises():
    time, wave = clock(150e-12, 4.5e-9)
    wave[(time > 3.0e-9) & (time < 3.16e-9)] = 0.0
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, wave, 0.35, 1.5e-9, 4.5e-9)


def test_frequency_of_a_flat_line_raises():
    time = np.arange(0.0, 4.5e-9, 1e-12)
    with pytest.raises(osc.MeasurementError):
        osc.frequency(time, np.full_like(time, 0.7), 0.35, 1.5e-9, 4.5e-9)


# -----------------------------------------------------------------------------
# Settling check
# -----------------------------------------------------------------------------

def test_read_windows_split_the_second_half():
    early, late = osc.read_windows(6e-9)
    assert early == pytest.approx((3e-9, 4.5e-9)) and late == pytest.approx((4.5e-9, 6e-9))
    (start, middle), (_, stop) = osc.read_windows(osc.T_STOP)
    assert stop == osc.T_STOP and middle - start == pytest.approx(stop - middle)


def test_settled_clock_known_answer():
    time, wave = clock(133.3e-12, osc.T_STOP, step=0.1e-12)
    hertz, change, (first, last) = osc.settled_frequency(time, wave, 0.35, osc.T_STOP)
    assert hertz == pytest.approx(1 / 133.3e-12, rel=1e-4)
    assert abs(change) < 0.01
    assert 4.5e-9 <= first < 4.5e-9 + 133.3e-12
    assert osc.T_STOP - 133.3e-12 < last <= osc.T_STOP


def test_settled_reads_the_later_window():
    # 0.03 % between the windows passes, and the later period is the answer
    time, wave = stepped_clock(150.045e-12, 150e-12, 4.5e-9, osc.T_STOP, step=0.25e-12)
    hertz, change, _ = osc.settled_frequency(time, wave, 0.35, osc.T_STOP)
    assert hertz == pytest.approx(1 / 150e-12, rel=5e-5)
    assert change == pytest.approx(0.03, abs=0.01)


@pytest.mark.parametrize("earlier, later", [(150e-12, 150.3e-12), (150.3e-12, 150e-12)])
def test_a_step_of_0p2_percent_has_not_settled_either_way(earlier, later):
    time, wave = stepped_clock(earlier, later, 4.5e-9, osc.T_STOP, step=0.25e-12)
    with pytest.raises(osc.NotSettled):
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)


@pytest.mark.parametrize("sign", [1, -1])
def test_regulator_start_up_has_not_settled(sign):
    # 8.38 GHz with a 0.6 % ringing of 8 ns period decaying in 4 ns, the shape
    # of a start from the held operating point
    def frequency_at(time):
        return 8.38e9 * (1 + sign * 0.006 * np.exp(-time / 4e-9) * np.cos(2 * np.pi * time / 8e-9))
    time, wave = swept_clock(frequency_at, osc.T_STOP, step=0.25e-12)
    with pytest.raises(osc.NotSettled):
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)
    time, wave = swept_clock(frequency_at, 40e-9, step=0.5e-12)
    hertz, _, _ = osc.settled_frequency(time, wave, 0.35, 40e-9)
    assert hertz == pytest.approx(8.38e9, rel=2e-4)


def test_settled_with_a_waveform_ending_early_raises():
    time, wave = clock(150e-12, 5.0e-9)
    with pytest.raises(osc.MeasurementError):
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)


def test_settled_with_too_few_edges_in_a_window_raises():
    time, wave = clock(1.6e-9, osc.T_STOP)
    with pytest.raises(osc.MeasurementError) as raised:
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)
    assert not isinstance(raised.value, osc.NotSettled)


def test_settled_with_no_clock_in_the_later_window_raises():
    time, wave = clock(150e-12, osc.T_STOP)
    wave[time > 4.6e-9] = 0.7
    with pytest.raises(osc.MeasurementError):
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_settled_with_garbled_input_raises(garble):
    time, wave = clock(150e-12, osc.T_STOP)
    if garble == "nan":
        wave = np.full_like(wave, np.nan)
    elif garble == "short":
        wave = wave[:-10]
    else:
        time, wave = time[:0], wave[:0]
    with pytest.raises(ValueError):
        osc.settled_frequency(time, wave, 0.35, osc.T_STOP)


def test_long_stop_gives_each_window_enough_periods():
    time, wave = clock(1e-9, osc.T_STOP)
    stop = osc.long_stop(time, wave, 0.35)
    assert stop == pytest.approx(4 * 1.2 * osc.MIN_EDGES * 1e-9, abs=0.1e-9)
    assert stop == pytest.approx(round(stop / 1e-10) * 1e-10, abs=1e-15)
    time, wave = clock(1e-9, stop)
    hertz, _, _ = osc.settled_frequency(time, wave, 0.35, stop)
    assert hertz == pytest.approx(1e9, rel=1e-3)


def test_long_stop_is_capped_and_runs_long_without_edges():
    time, wave = clock(2e-9, osc.T_STOP)
    assert osc.long_stop(time, wave, 0.35) == osc.T_LONG
    time = np.arange(0.0, osc.T_STOP, 1e-12)
    assert osc.long_stop(time, np.where(time > 3e-9, 0.7, 0.0), 0.35) == osc.T_LONG


# -----------------------------------------------------------------------------
# Start under the running load
# -----------------------------------------------------------------------------

def start_source(text):
    line = next(line for line in text.splitlines() if line.startswith("bstart"))
    return line.split()[1:3], line.split("=", 1)[1]


def test_start_source_carries_the_excess_only_at_the_start():
    corner = SimpleNamespace(vdd=0.7, header="header.spice", netlist="cells.spice")
    nodes, expression = start_source(osc.deck(corner, [(2, 0.35, osc.T_STOP, "a.txt")]))
    assert nodes == ["vss", "vreg"]
    expression = expression.replace("i(vload)", "load").replace("10p", "10e-12")
    value = lambda time: eval(expression, {"max": max, "time": time, "load": 14e-3})
    assert value(0.0) == pytest.approx(osc.HELD_EXCESS * 14e-3)
    assert value(5e-12) == pytest.approx(osc.HELD_EXCESS * 7e-3)
    assert value(10e-12) == 0.0 and value(1e-9) == 0.0


def test_regulator_step_bench_starts_the_same_way():
    import ldo
    corner = SimpleNamespace(vdd=0.7, header="header.spice", netlist="cells.spice")
    oscillator = start_source(osc.deck(corner, [(3, 0.35, osc.T_STOP, "a.txt")]))
    regulator = start_source(ldo.deck(corner, 3, 0.35, "b.txt"))
    assert regulator == oscillator
    assert ldo.T_STEP >= osc.T_STOP / 2
