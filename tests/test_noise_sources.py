# =============================================================================
# test_noise_sources.py    Noise and edge jitter measurements of the blocks
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import ngspice
import noise_sources as ns

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7


def ideal_corner(folder):
    return ngspice.Corner("tt", "tt", VDD, 25.0, {"rscale": 1, "cscale": 1, "cw": 0.15e-15, "sigvt1": 0.0},
                          CASES / "noise_ideal_header.spice", CASES / "noise_cells.spice", Path(folder))


def ramp(start, rise, edge="rise", stop=400 * PS, step=0.25 * PS):
    # 0 to VDD in rise seconds from start, or VDD to 0
    t = np.arange(0, stop, step)
    v = np.clip((t - start) / rise, 0, 1) * VDD
    return t, (v if edge == "rise" else VDD - v)


# -----------------------------------------------------------------------------
# Stage jitter arithmetic
# -----------------------------------------------------------------------------

def test_stage_jitter_is_noise_over_slew():
    # 2 mV rms on a 70 mV/ps edge
    assert ns.edge_jitter_of(2e-3, 70e-3 / PS) == pytest.approx(2e-3 / 70e-3 * PS, rel=1e-12)
    assert ns.edge_jitter_of(4e-3, 35e-3 / PS) == pytest.approx(4 * 2e-3 / 70e-3 * PS, rel=1e-12)


@pytest.mark.parametrize("vrms, rate", [(0.0, 1e10), (-1e-3, 1e10), (1e-3, 0.0), (1e-3, -1e10),
                                        (math.nan, 1e10), (1e-3, math.inf)])
def test_stage_jitter_bad_input_fails(vrms, rate):
    with pytest.raises(ValueError):
        ns.edge_jitter_of(vrms, rate)


def test_root_sum_of_stages():
    assert ns.root_sum([3e-15, 4e-15]) == pytest.approx(5e-15)
    assert ns.root_sum([4e-15, 3e-15]) == pytest.approx(5e-15)


@pytest.mark.parametrize("values", [[], [1e-15, math.nan], [-1e-15]])
def test_root_sum_bad_input_fails(values):
    with pytest.raises(ValueError):
        ns.root_sum(values)


def test_slew_of_a_ramp():
    t, v = ramp(100 * PS, 20 * PS)
    at = 110 * PS
    assert ns.slew(t, v, at, VDD, "rise") == pytest.approx(VDD / (20 * PS), rel=1e-6)
    t, v = ramp(100 * PS, 40 * PS, "fall")
    assert ns.slew(t, v, 120 * PS, VDD, "fall") == pytest.approx(VDD / (40 * PS), rel=1e-6)


def test_slew_of_a_sine_at_mid_rail():
    # 0.35 + 0.35 sin(wt): slope 0.35 w at the crossing, 0.7 % less over 40 to 60 %
    period = 200 * PS
    t = np.arange(0, period, 0.05 * PS)
    v = VDD / 2 * (1 + np.sin(2 * np.pi * t / period))
    w = 2 * np.pi / period
    expected = VDD / 2 * w * 0.2 / math.asin(0.2)
    assert ns.slew(t, v, period / 2, VDD, "fall") == pytest.approx(expected, rel=1e-4)


def test_slew_of_the_wrong_edge_fails():
    t, v = ramp(100 * PS, 20 * PS)
    with pytest.raises(ValueError):
        ns.slew(t, v, 110 * PS, VDD, "fall")


def test_trace_takes_each_stage_edge_before_the_next():
    t = np.arange(0, 600 * PS, 0.25 * PS)
    first = ramp(100 * PS, 20 * PS, stop=600 * PS)[1]
    second = np.where(t < 130 * PS, VDD, np.clip(VDD - (t - 130 * PS) / (20 * PS) * VDD, 0, VDD))
    # a later pulse on the first node, after the second node's edge, is not taken
    first = np.where(t > 300 * PS, 0.0, first)
    first = np.where(t > 350 * PS, VDD, first)
    times = ns.trace(t, {"a": first, "b": second}, [("a", "rise"), ("b", "fall")], VDD / 2, 600 * PS)
    assert times["b"] == pytest.approx(140 * PS, abs=0.01 * PS)
    assert times["a"] == pytest.approx(110 * PS, abs=0.01 * PS)


def test_trace_without_a_causing_edge_fails():
    t, early = ramp(10 * PS, 20 * PS, stop=800 * PS)
    _, late = ramp(500 * PS, 20 * PS, "fall", stop=800 * PS)
    with pytest.raises(ValueError):
        ns.trace(t, {"a": early, "b": late}, [("a", "rise"), ("b", "fall")], VDD / 2, 800 * PS)


def test_hold_level_of_a_transfer_curve():
    sweep = np.linspace(0, VDD, 141)
    inverter = np.clip(VDD - 10 * (sweep - 0.3), 0, VDD)
    assert ns.level_at(sweep, inverter, VDD) == pytest.approx(0.3 + 0.035)
    assert ns.level_at(sweep, VDD - inverter, VDD) == pytest.approx(0.3 + 0.035)


@pytest.mark.parametrize("curve", [np.full(141, 0.01), np.abs(np.linspace(-VDD, VDD, 141))])
def test_hold_level_without_one_crossing_fails(curve):
    with pytest.raises(ValueError):
        ns.level_at(np.linspace(0, VDD, 141), curve, VDD)


# -----------------------------------------------------------------------------
# Dynamic stages: a noise current integrated over the discharge
# -----------------------------------------------------------------------------

def test_window_charge_of_white_noise():
    # white S over T gives a charge variance of S T / 2
    frequency = np.geomspace(1e3, 1e11, 81)
    psd = np.full(frequency.size, 1e-22)
    for duration in (10 * PS, 40 * PS):
        expected = math.sqrt(1e-22 * duration / 2)
        assert ns.window_charge(frequency, psd, duration) == pytest.approx(expected, rel=0.01)


def test_dynamic_jitter_of_white_noise():
    # 50 uA at 70 mV/ps: 5 ps from the rail to mid-rail
    frequency = np.geomspace(1e3, 1e11, 81)
    psd = np.full(frequency.size, 4e-22)
    expected = math.sqrt(4e-22 * 5 * PS / 2) / 50e-6
    assert ns.dynamic_jitter(50e-6, frequency, psd, 70e-3 / PS, VDD) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("current, rate", [(0.0, 1e10), (1e-5, 0.0), (math.nan, 1e10)])
def test_dynamic_jitter_bad_input_fails(current, rate):
    frequency = np.geomspace(1e3, 1e11, 9)
    with pytest.raises(ValueError):
        ns.dynamic_jitter(current, frequency, np.full(9, 1e-22), rate, VDD)


def test_window_charge_garbled_psd_fails():
    frequency = np.geomspace(1e3, 1e11, 9)
    psd = np.full(9, 1e-22)
    psd[4] = math.nan
    with pytest.raises(ValueError):
        ns.window_charge(frequency, psd, 10 * PS)


# -----------------------------------------------------------------------------
# Pump on-time: the overlap of up and dn
# -----------------------------------------------------------------------------

def pulse(t, rise, fall):
    return np.where((t >= rise) & (t < fall), VDD, 0.0)


def test_overlap_in_either_order():
    t = np.arange(0, 200 * PS, 0.25 * PS)
    up, dn = pulse(t, 50 * PS, 90 * PS), pulse(t, 55 * PS, 92 * PS)
    assert ns.overlap(t, up, dn, VDD / 2, 0, 200 * PS) == pytest.approx(35 * PS, abs=0.5 * PS)
    assert ns.overlap(t, dn, up, VDD / 2, 0, 200 * PS) == pytest.approx(35 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("up_edges, dn_edges", [((50, 90), (95, 120)), ((50, 90), (250, 260))])
def test_overlap_missing_fails(up_edges, dn_edges):
    t = np.arange(0, 200 * PS, 0.25 * PS)
    up, dn = pulse(t, *(e * PS for e in up_edges)), pulse(t, *(e * PS for e in dn_edges))
    with pytest.raises(ValueError):
        ns.overlap(t, up, dn, VDD / 2, 0, 200 * PS)


# -----------------------------------------------------------------------------
# Noise output files and logs
# -----------------------------------------------------------------------------

def test_garbled_spectrum_fails():
    with pytest.raises(ngspice.SimulationError):
        ns.read_spectrum(CASES / "noise_spectrum_garbled.txt")


def test_spectrum_without_output_noise_fails():
    with pytest.raises(ngspice.SimulationError):
        ns.read_spectrum(CASES / "noise_spectrum_columns.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ns.read_spectrum(tmp_path / "absent.txt")


def test_negative_spectrum_fails(tmp_path):
    path = tmp_path / "negative.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-15\n 1e4 -1e-15\n")
    with pytest.raises(ngspice.SimulationError):
        ns.read_spectrum(path)


def test_missing_total_fails():
    log = "s0_level = 3.500000e-01\nvrms = nan\n"
    with pytest.raises(ngspice.SimulationError):
        ns.printed(log, "vrms")
    with pytest.raises(ngspice.SimulationError):
        ns.printed(log, "current")
    assert ns.printed(log, "s0_level") == pytest.approx(0.35)


def test_resample_follows_a_power_law():
    grid = np.geomspace(1e3, 1e9, 13)
    psd = 1e-20 * (1e6 / grid)
    asked = np.array([3e4, 2e7])
    assert ns.resample(asked, grid, psd) == pytest.approx(1e-20 * 1e6 / asked, rel=1e-9)
    with pytest.raises(ngspice.SimulationError):
        ns.resample(np.array([1e10]), grid, psd)


@pytest.mark.parametrize("frequency", [[], [0.0, 1e6], [1e6, math.nan], [[1e6]]])
def test_bad_frequencies_fail(frequency):
    with pytest.raises(ngspice.SimulationError):
        ns.sweep_points(frequency)


# -----------------------------------------------------------------------------
# Runs on ideal parts with a known answer
# -----------------------------------------------------------------------------

def test_filter_noise_against_4ktr(tmp_path):
    resistance, c1, c2 = 1.2e3, 102e-12, 5.6e-12
    body = f"r0 vctrl c1top {resistance:g}\nc1 c1top 0 {c1:g}\nc2 vctrl 0 {c2:g}"
    frequency = np.array([1e5, 3.75e6, 3e7])
    psd, _ = ns.vctrl_noise(ideal_corner(tmp_path), body, 0.35, frequency, tmp_path)
    expected = ns.thermal_psd(resistance, c1, c2, frequency, 25.0)
    assert psd == pytest.approx(expected, rel=0.01)


def test_thermal_psd_by_hand():
    # far above the C2 pole only C2 shapes 4kTR; well below the zero 4kTR (C2 / (C1 + C2))^2
    four_ktr = 4 * 1.380649e-23 * 298.15 * 1e3
    high = 1e11
    assert ns.thermal_psd(1e3, 1e-9, 1e-12, [high], 25.0)[0] == pytest.approx(
        four_ktr / (1 + (2 * np.pi * high * 1e3 * 1e-12) ** 2), rel=0.01)
    assert ns.thermal_psd(1e3, 1e-9, 1e-12, [1e2], 25.0)[0] == pytest.approx(
        four_ktr * (1e-12 / 1.001e-9) ** 2, rel=0.01)


def test_held_current_of_a_resistor(tmp_path):
    # a 10 kohm resistor from the held node to ground: 4kT/R
    frequency = np.array([1e4, 1e8])
    psd, _ = ns.held_current(ideal_corner(tmp_path), "rload out 0 10k", "out", 0.3, frequency, tmp_path,
                             "held", "resistor current noise")
    assert psd == pytest.approx(4 * 1.380649e-23 * 298.15 / 10e3, rel=0.01)


# -----------------------------------------------------------------------------
# Stage cut from a flat netlist
# -----------------------------------------------------------------------------

def flat_deck(text):
    library = ns.subckts((CASES / "noise_cells.spice").read_text())
    return ns.flatten(ns.logical_lines(text), library)


def test_cut_of_an_inverter_stage():
    flat = flat_deck("xc vdd 0 in out chain\ncl out 0 2f\n")
    part = ns.cut(ns.Stage("first", "test", "xc.m", "fall", {"in": "hold"}), flat, {"vdd", "0"})
    assert sorted(d.name for d in part.members) == ["xc.nn1", "xc.np1"]
    assert sorted(d.name for d in part.loads) == ["xc.nn2", "xc.np2"]
    assert [c.name for c in part.capacitors] == ["xc.cw1"]
    assert part.held == {"out"}
    last = ns.cut(ns.Stage("second", "test", "out", "rise", {"xc.m": "hold"}), flat, {"vdd", "0"})
    assert [c.name for c in last.capacitors] == ["cl"] and not last.loads


def test_cut_of_a_stacked_stage_keeps_its_inner_node():
    flat = flat_deck("xd vdd 0 ck en out dyn\n")
    part = ns.cut(ns.Stage("dyn", "test", "out", "fall", {"ck": "hold"}, dynamic=True), flat, {"vdd", "0"})
    assert part.nodes == {"out", "xd.mid"}
    assert part.held == {"en"}
    assert len(part.members) == 3


def test_cut_with_a_wrong_input_fails():
    flat = flat_deck("xc vdd 0 in out chain\n")
    with pytest.raises(ngspice.SimulationError):
        ns.cut(ns.Stage("first", "test", "xc.m", "fall", {"out": "hold"}), flat, {"vdd", "0"})
    with pytest.raises(ngspice.SimulationError):
        ns.cut(ns.Stage("none", "test", "absent", "fall", {"in": "hold"}), flat, {"vdd", "0"})


def test_flatten_of_an_unknown_cell_fails():
    with pytest.raises(ngspice.SimulationError):
        flat_deck("xc vdd 0 in out nokit_chain\n")
    with pytest.raises(ngspice.SimulationError):
        flat_deck("xc vdd 0 in chain\n")
