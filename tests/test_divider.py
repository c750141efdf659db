# =============================================================================
# test_divider.py    Divider testbench edge and power measurements
# =============================================================================

import numpy as np
import pytest

import divider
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
# Summary
# -----------------------------------------------------------------------------

def result(n, rate, latency, restart, power, wrong=0, edges=None):
    return {"n": n, "rate": rate, "wrong": wrong, "latency": np.array(latency), "restart": restart,
            "excess": restart - n / rate, "restart_edges": n + 1 if edges is None else edges,
            "high": 0.6e-9, "power": power, "cpu": 2.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    runs = [result(16, 7.5e9, [60e-12, 61e-12], 2.3e-9, 10e-6),
            result(24, 7.5e9, [58e-12, 70e-12], 3.4e-9, 14e-6),
            result(24, 5.0e9, [55e-12], 5.1e-9, 30e-6)][::order]
    figures = divider.summarize(runs)
    assert figures["latency_min_ns"] == pytest.approx(0.055)
    assert figures["latency_max_ns"] == pytest.approx(0.070)
    assert figures["restart_max_ns"] == pytest.approx(5.1)
    assert figures["power_7g5_mw"] == pytest.approx(0.014)
    assert figures["restart_excess_max_ns"] == pytest.approx(0.3)
    assert figures["restart_excess_min_ns"] == pytest.approx(2.3 - 16 / 7.5)
    assert figures["restart_min_ns"] == pytest.approx(2.3)
    assert figures["wrong_periods"] == 0


def test_summary_counts_wrong_periods_and_restarts():
    runs = [result(16, 7.5e9, [60e-12], 2.3e-9, 10e-6, wrong=2),
            result(17, 7.5e9, [60e-12], 2.4e-9, 10e-6, edges=19),
            result(18, 7.5e9, [60e-12], 2.5e-9, 10e-6, edges=21),
            result(19, 7.5e9, [60e-12], 2.6e-9, 10e-6, edges=19),
            result(20, 8.0e9, [60e-12], 2.6e-9, 10e-6, wrong=1)]
    figures = divider.summarize(runs)
    assert figures["wrong_periods"] == 2
    assert figures["wrong_periods_8ghz"] == 1
    assert figures["restart_late"] == 1
    assert figures["restart_edges_off"] == 2


def test_summary_without_the_fast_runs_fails():
    with pytest.raises(MeasureError):
        divider.summarize([result(16, 5.0e9, [60e-12], 3.3e-9, 10e-6)])
    with pytest.raises(MeasureError):
        divider.summarize([result(16, 7.5e9, [60e-12], 2.3e-9, 10e-6), result(16, 6.0e9, [60e-12], 2.3e-9, 10e-6)])
