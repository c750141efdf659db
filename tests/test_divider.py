# =============================================================================
# test_divider.py    Divider testbench edge and power measurements
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import divider
import ngspice
from divider import MeasureError


def chain(n, rate=7.5e9, start=0.05e-9, cycles=200, clock_to_pck=40e-12, pck_to_fb=25e-12, first=1):
    """Clock, prescaler and feedback edges of an ideal divider by n.

    The feedback edge is launched by clock edges first, first + n, ...
    through one prescaler edge per feedback edge.
    """
    period = 1 / rate
    clock = start + period * np.arange(cycles)
    launch = np.arange(first, cycles - n, n)
    prescaled = clock[launch] + clock_to_pck
    output = prescaled + pck_to_fb
    return clock, prescaled, output


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def test_codes_rebuild_every_ratio():
    for n in range(16, 25):
        program, swallow = divider.codes(n)
        assert 4 * program + swallow == n
        assert 0 <= swallow <= program
    assert divider.codes(16) == (4, 0)
    assert divider.codes(20) == (4, 4)
    assert divider.codes(21) == (5, 1)


@pytest.mark.parametrize("n", [15, 25, 20.5])
def test_codes_refuse_other_ratios(n):
    with pytest.raises(MeasureError):
        divider.codes(n)


# -----------------------------------------------------------------------------
# Edges per period
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n", [16, 17, 24])
def test_counts_match_the_ratio(n):
    clock, _, output = chain(n)
    counts = divider.edges_per_period(clock, output)
    assert counts.size >= 5
    assert np.all(counts == n)


def test_a_missing_output_edge_shows_a_double_period():
    clock, _, output = chain(16)
    counts = divider.edges_per_period(clock, np.delete(output, 3))
    assert sorted(set(counts.tolist())) == [16, 32]


def test_an_extra_output_edge_splits_a_period():
    clock, _, output = chain(20)
    extra = np.sort(np.append(output, output[2] + 7.2 / 7.5e9))
    counts = divider.edges_per_period(clock, extra)
    assert counts.tolist().count(20) == len(counts) - 2
    assert sorted(counts.tolist())[:2] == [7, 13]


@pytest.mark.parametrize("output", [[1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 3e-9], []])
def test_garbled_output_edges_fail(output):
    clock, _, _ = chain(16)
    with pytest.raises(MeasureError):
        divider.edges_per_period(clock, output)


def test_output_beyond_the_clock_record_fails():
    clock, _, output = chain(16)
    with pytest.raises(MeasureError):
        divider.edges_per_period(clock[:50], output)


# -----------------------------------------------------------------------------
# Latency
# -----------------------------------------------------------------------------

def test_latency_traces_back_through_the_prescaler():
    clock, prescaled, output = chain(18, clock_to_pck=40e-12, pck_to_fb=25e-12)
    assert np.allclose(divider.latencies(clock, prescaled, output), 65e-12)


def test_latency_longer_than_a_clock_period_stays_whole():
    # 110 ps to the prescaler edge and 90 ps on: 200 ps, 1.5 periods at 7.5 GHz
    clock, prescaled, output = chain(20, clock_to_pck=110e-12, pck_to_fb=90e-12)
    assert np.allclose(divider.latencies(clock, prescaled, output), 200e-12)


def test_latency_follows_each_edge():
    clock, prescaled, output = chain(16)
    output = output + np.where(np.arange(output.size) % 2, 10e-12, 0.0)
    found = divider.latencies(clock, prescaled, output)
    assert np.allclose(found[::2], 65e-12)
    assert np.allclose(found[1::2], 75e-12)


def test_output_before_any_prescaler_edge_fails():
    clock, prescaled, output = chain(16)
    with pytest.raises(MeasureError):
        divider.latencies(clock, prescaled[1:], output)


# -----------------------------------------------------------------------------
# Restart
# -----------------------------------------------------------------------------

def test_restart_counts_the_launching_edge_from_the_release():
    n, rate = 21, 7.5e9
    period = 1 / rate
    release = 0.05e-9 + 9.3 * period
    # first clock edge after the release is index 10; launch by edge n + 1
    clock, prescaled, output = chain(n, rate=rate, first=10 + n)
    delay, edge = divider.restart(release, clock, prescaled, output)
    assert edge == n + 1
    assert delay == pytest.approx((n + 0.7) * period + 65e-12)


def test_restart_one_edge_late_is_seen():
    n, rate = 16, 5.0e9
    release = 0.05e-9 + 9.3 / rate
    clock, prescaled, output = chain(n, rate=rate, first=11 + n)
    assert divider.restart(release, clock, prescaled, output)[1] == n + 2


def test_restart_without_an_output_edge_fails():
    clock, prescaled, output = chain(16)
    with pytest.raises(MeasureError):
        divider.restart(output[-1] + 1e-12, clock, prescaled, output)
    with pytest.raises(MeasureError):
        divider.restart(float("nan"), clock, prescaled, output)


# -----------------------------------------------------------------------------
# Pulse width
# -----------------------------------------------------------------------------

def test_high_widths_pair_each_rise_with_the_next_fall():
    rises = np.array([1.0, 3.0, 5.0]) * 1e-9
    falls = np.array([0.5, 1.6, 3.7, 5.5]) * 1e-9
    assert np.allclose(divider.high_widths(rises, falls), [0.6e-9, 0.7e-9, 0.5e-9])


def test_high_widths_skip_an_open_last_pulse():
    widths = divider.high_widths(np.array([1.0, 3.0]) * 1e-9, np.array([1.6]) * 1e-9)
    assert np.allclose(widths, [0.6e-9])


def test_high_widths_with_swapped_edges_are_the_low_widths():
    # Swapping rises and falls measures the low time, which is longer here
    rises = np.array([1.0, 3.0]) * 1e-9
    falls = np.array([1.6, 3.6]) * 1e-9
    assert divider.high_widths(falls, rises)[0] == pytest.approx(1.4e-9)


def test_high_widths_without_a_closed_pulse_fail():
    with pytest.raises(MeasureError):
        divider.high_widths(np.array([2e-9]), np.array([1e-9]))
    with pytest.raises(MeasureError):
        divider.high_widths(np.array([]), np.array([1e-9]))


# -----------------------------------------------------------------------------
# Power and run time
# -----------------------------------------------------------------------------

def test_power_of_a_sourced_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 1e-9)
    assert divider.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_power_sign_follows_the_source_current():
    time = np.linspace(0, 1e-9, 101)
    assert divider.average_power(time, np.full(101, 2e-3), 0.7, 0, 1e-9) == pytest.approx(-1.4e-3)


def test_power_window_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        divider.average_power(time, np.zeros(101), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        divider.average_power(time, np.zeros(50), 0.7, 0, 1e-9)


def test_analysis_time_from_the_log():
    log = "No. of Data Rows : 10426\nTotal analysis time (seconds) = 48.3616\n"
    assert divider.analysis_seconds(log) == pytest.approx(48.3616)
    with pytest.raises(MeasureError):
        divider.analysis_seconds("Transient analysis time = 48.35\n")


# -----------------------------------------------------------------------------
# Counting right from a restart
# -----------------------------------------------------------------------------

def restarted(n, rate=20e9, release_at=9.3, first=None, drop=None):
    """Edges of a divider by n released between clock edges 9 and 10."""
    period = 1 / rate
    release = 0.05e-9 + release_at * period
    clock, prescaled, output = chain(n, rate=rate, first=(10 + n) if first is None else first)
    if drop is not None:
        output = np.delete(output, drop)
    return release, clock, prescaled, output


@pytest.mark.parametrize("n", [16, 21, 24])
def test_a_divider_by_n_counts_right(n):
    assert divider.counts_right(n, *restarted(n))


def test_a_restart_one_edge_late_counts_right():
    assert divider.counts_right(20, *restarted(20, first=31))


def test_a_restart_two_edges_late_is_a_miss():
    assert not divider.counts_right(20, *restarted(20, first=32))


def test_a_restart_one_edge_early_is_a_miss():
    assert not divider.counts_right(20, *restarted(20, first=29))


def test_a_divider_by_the_wrong_ratio_is_a_miss():
    # A prescaler that swallows one pulse too few divides by n - 1
    assert not divider.counts_right(24, *restarted(23, first=34))
    assert not divider.counts_right(23, *restarted(24, first=34))


def test_a_missing_second_edge_is_a_miss():
    release, clock, prescaled, output = restarted(16)
    after = output[output > release]
    assert not divider.counts_right(16, release, clock, prescaled, after[:1])
    assert not divider.counts_right(16, release, clock, prescaled, np.array([]))


def test_a_dropped_period_is_a_miss():
    release, clock, prescaled, output = restarted(16)
    index = np.nonzero(output > release)[0][1]
    assert not divider.counts_right(16, release, clock, prescaled, np.delete(output, index))


def test_a_garbled_clock_record_fails():
    release, clock, prescaled, output = restarted(16)
    with pytest.raises(MeasureError):
        divider.counts_right(16, release, clock[::-1], prescaled, output)


# -----------------------------------------------------------------------------
# Speed search
# -----------------------------------------------------------------------------

def test_search_closes_on_the_highest_pass():
    tried = []

    def passes(rate):
        tried.append(rate)
        return rate < 31e9

    found = divider.highest_passing(passes, 10e9, 40e9, 12)
    assert len(tried) == 12
    assert 30.9e9 < found < 31e9


def test_search_keeps_the_last_pass_not_the_last_try():
    found = divider.highest_passing(lambda rate: rate < 21e9, 10e9, 40e9, 2)
    # tries 20 GHz (pass), then 28.3 GHz (miss)
    assert found == pytest.approx(20e9)


def test_search_without_a_pass_gives_none():
    assert divider.highest_passing(lambda rate: False, 10e9, 40e9, 3) is None


@pytest.mark.parametrize("low, high, steps", [(40e9, 10e9, 2), (0, 10e9, 2), (10e9, 20e9, 0)])
def test_search_with_a_bad_range_fails(low, high, steps):
    with pytest.raises(MeasureError):
        divider.highest_passing(lambda rate: True, low, high, steps)


def fake_corner(tmp_path):
    return ngspice.Corner("tt", "tt", 0.7, 25, {}, Path("h"), Path("n"), tmp_path)


def fake_runs(monkeypatch, fastest, limit, slow_n=()):
    """Stand-ins for the ring and divider runs: every N counts right below limit."""
    monkeypatch.setattr(divider, "fastest_state", lambda corner: (fastest, 0.55))
    runs = []

    def run(corner, n, rate, phase, vreg, cap=divider.STEP_CAP):
        runs.append((n, rate))
        right = rate < limit and not (n in slow_n and rate > 0.6 * limit)
        result = {"n": n, "rate": rate, "cpu": 1.0, "right": right}
        if right:
            result.update({"latency": np.array([50e-12 + n * 1e-12]), "restart_edges": n + 1,
                           "high": 1e-9, "power": 10e-6 * rate / 7.5e9, "current": 10e-6 / 0.7,
                           "outbuf": 0.4e-3, "excess": 0.1e-9})
        return result

    monkeypatch.setattr(divider, "run_divider", run)
    return runs


def test_survey_above_the_gate(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch, 10e9, 16e9)
    found = divider.survey(fake_corner(tmp_path))
    # gate 11 GHz passes, sqrt(11 * 30) = 18.2 GHz misses, then 14.1 GHz passes
    assert found["speed"]["fmax"] == pytest.approx(math.sqrt(11e9 * math.sqrt(11e9 * 30e9)))
    assert found["speed"]["top"] == pytest.approx(30e9)
    assert found["fastest"] == 10e9
    assert {n for n, rate in runs if rate == pytest.approx(11e9)} == set(divider.SPEED_N)


def test_survey_below_the_gate(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 10e9, 9e9)
    found = divider.survey(fake_corner(tmp_path))
    # gate 11 GHz misses, sqrt(5 * 11) = 7.4 GHz passes, then 9.0 GHz misses
    assert found["speed"]["fmax"] == pytest.approx(math.sqrt(5e9 * 11e9))


def test_survey_misses_when_one_n_misses(monkeypatch, tmp_path):
    # Only N = 16, run last, fails at the gate
    fake_runs(monkeypatch, 10e9, 16e9, slow_n=(16,))
    found = divider.survey(fake_corner(tmp_path))
    assert found["speed"]["fmax"] < 11e9


def test_measure_gives_the_model_its_figures(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 10e9, 16e9)
    figures = divider.measure(fake_corner(tmp_path))
    assert set(figures) == {"latency_min_s", "latency_max_s", "fmax_hz", "fastest_visited_hz"}
    assert figures["latency_min_s"] == pytest.approx(66e-12)
    assert figures["latency_max_s"] == pytest.approx(74e-12)
    assert figures["fastest_visited_hz"] == 10e9


def test_measure_fails_when_a_lock_frequency_miscounts(monkeypatch, tmp_path):
    fake_runs(monkeypatch, 10e9, 7e9)
    with pytest.raises(ngspice.SimulationError):
        divider.measure(fake_corner(tmp_path))


def test_measure_fails_without_the_ring(monkeypatch, tmp_path):
    def broken(corner, bands, grid):
        raise ValueError("band 0: 2 rising edges")
    monkeypatch.setattr(divider.osc, "tuning", broken)
    with pytest.raises(ngspice.SimulationError):
        divider.measure(fake_corner(tmp_path))


def test_fastest_state_reads_band_0_at_the_top_of_the_window(monkeypatch, tmp_path):
    asked = {}

    def tuning(corner, bands, grid):
        asked.update(bands=list(bands), grid=list(grid))
        return np.array(grid), np.array([[11.0]]), {(0, 0): (0.55, 1e-3, 1e-4)}

    monkeypatch.setattr(divider.osc, "tuning", tuning)
    rate, vreg = divider.fastest_state(fake_corner(tmp_path))
    assert asked == {"bands": [0], "grid": [pytest.approx(0.56)]}
    assert rate == pytest.approx(11e9)
    assert vreg == pytest.approx(0.55)


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def result(n, latency, power=10e-6, right=True, edges=None):
    found = {"n": n, "rate": n * divider.REFERENCE, "right": right, "cpu": 1.0}
    if right:
        found.update({"latency": np.array(latency), "restart_edges": n + 1 if edges is None else edges,
                      "high": 0.6e-9 + n * 1e-12, "power": power, "current": power / 0.7, "outbuf": 0.4e-3,
                      "excess": latency[0] + n * 1e-12})
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    runs = [result(16, [60e-12, 61e-12], power=7e-6),
            result(20, [58e-12], edges=22),
            result(21, [62e-12]),
            result(24, [59e-12, 70e-12], power=14e-6)][::order]
    figures = divider.summarize(runs, {"fmax": 24.2e9, "top": 40e9}, 22e9)
    assert figures["latency_min_ps"] == pytest.approx(58)
    assert figures["latency_max_ps"] == pytest.approx(70)
    assert figures["power_7g5_uw"] == pytest.approx(14)
    assert figures["current_7g5_ua"] == pytest.approx(20)
    assert figures["fb_high_min_ns"] == pytest.approx(0.616)
    assert figures["margin_pct"] == pytest.approx(10.0)
    assert figures["restart_excess_min_ps"] == pytest.approx(76)
    assert figures["restart_excess_max_ps"] == pytest.approx(83)
    assert figures["restart_late"] == 1
    assert figures["wrong_at_lock"] == 0


def test_summary_margin_sign_follows_the_speed():
    runs = [result(n, [60e-12]) for n in divider.LOCK_N]
    slow = divider.summarize(runs, {"fmax": 11e9, "top": 40e9}, 22e9)
    assert slow["margin_pct"] == pytest.approx(-50.0)
    none = divider.summarize(runs, {"fmax": None, "top": 40e9}, 22e9)
    assert none["margin_pct"] == pytest.approx(-100.0)


def test_summary_counts_misses_at_lock():
    runs = [result(16, [60e-12], right=False)] + [result(n, [60e-12]) for n in divider.LOCK_N[1:]]
    assert divider.summarize(runs, {"fmax": 30e9, "top": 40e9}, 20e9)["wrong_at_lock"] == 1


def test_summary_without_a_lock_run_fails():
    runs = [result(n, [60e-12]) for n in divider.LOCK_N[:-1]]
    with pytest.raises(MeasureError):
        divider.summarize(runs, {"fmax": 30e9, "top": 40e9}, 20e9)
    with pytest.raises(MeasureError):
        divider.summarize(runs + [result(24, [60e-12], right=False)], {"fmax": 30e9, "top": 40e9}, 20e9)
    with pytest.raises(MeasureError):
        divider.summarize([result(n, [60e-12]) for n in divider.LOCK_N], {"fmax": 30e9, "top": 40e9}, 0.0)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n, program, swallow", [(16, 4, 0), (21, 5, 1), (24, 5, 4)])
def test_deck_sets_the_codes(tmp_path, n, program, swallow):
    deck, stop = divider.divider_deck(fake_corner(tmp_path), n, 20e9, 0.3, 0.55)
    for bit in range(3):
        assert f"vp{bit} p{bit} 0 {{{(program >> bit) & 1} * vdd}}" in deck
        assert f"vs{bit} s{bit} 0 {{{(swallow >> bit) & 1} * vdd}}" in deck
    assert stop > (2 * n + 2) / 20e9


def test_deck_step_follows_the_clock(tmp_path):
    fast, _ = divider.divider_deck(fake_corner(tmp_path), 24, 40e9, 0.3, 0.55)
    slow, _ = divider.divider_deck(fake_corner(tmp_path), 24, 7.5e9, 0.3, 0.55, cap=3e-12)
    assert ".tran 5.0000e-13 " in fast
    assert ".tran 2.6667e-12 " in slow
