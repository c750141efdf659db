# =============================================================================
# test_rtl_settle.py    Settling time measurement of the logic bench
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from settling import PERIOD, final_phase, settle_time  # noqa: E402

PS = 1e-12


def record(open_cycles, errors_ps, tail=20):
    """None while open, then the given errors, then a settled tail at 5 ps."""
    return [None] * open_cycles + [e * PS for e in errors_ps] + [5 * PS] * tail


def test_known_settling_point():
    phases = record(3, [80, 40, 20, 10, 6.5, 5.9, 5.2])
    settle, final = settle_time(phases, 0)
    assert final == pytest.approx(5 * PS)
    assert settle == pytest.approx(8 * PERIOD)        # 5.9 ps is the first within 1 ps


def test_start_offset_counts_from_the_search():
    phases = record(3, [80, 40, 20, 10, 6.5, 5.9, 5.2])
    assert settle_time(phases, 2)[0] == pytest.approx(6 * PERIOD)


def test_late_excursion_restarts_the_count():
    phases = record(0, [30, 5, 5, 5, 7, 5, 5])        # leaves the band at index 4
    assert settle_time(phases, 0)[0] == pytest.approx(5 * PERIOD)


def test_negative_final_value():
    phases = [None, -40 * PS, -9 * PS, -7.5 * PS] + [-8 * PS] * 12
    settle, final = settle_time(phases, 0)
    assert final == pytest.approx(-8 * PS)
    assert settle == pytest.approx(2 * PERIOD)


@pytest.mark.parametrize("phases, start", [
    ([5 * PS] * 5, 0),                                 # shorter than the hold
    ([5 * PS] * 15 + [None], 0),                       # ends open
    ([5 * PS] * 15, 20),                               # start outside
    ([5 * PS] * 12 + [float("nan")] * 10, 0),          # garbled tail
])
def test_bad_records_fail(phases, start):
    with pytest.raises(ValueError):
        settle_time(phases, start)


def test_tail_still_moving_fails():
    phases = [None] + [(30 - k) * PS for k in range(30)]
    with pytest.raises(ValueError):
        settle_time(phases, 0)


def test_final_phase_is_the_median():
    assert final_phase([1 * PS] * 9 + [100 * PS]) == pytest.approx(1 * PS)
