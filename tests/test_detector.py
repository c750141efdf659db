# =============================================================================
# test_detector.py    Detector bench cases, decisions and readers
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

import detector
import ngspice

CASES = Path(__file__).resolve().parent / "cases"
T = detector.PERIOD


IREF = """\
.subckt iref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb
NO4 ib_mpm pbias vdd vdd pmos_lvt nfin=4 l=20n
.ends
"""


def corner(netlist=Path("cells.spice")):
    return ngspice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0,
                          params={"rscale": 1.0, "cscale": 1.0, "cw": 1.5e-16, "sigvt1": 0.034},
                          header=Path("header.spice"), netlist=Path(netlist),
                          folder=Path("run"))


@pytest.fixture
def cells(tmp_path):
    """A corner netlist that defines iref."""
    path = tmp_path / "cells.spice"
    path.write_text(IREF)
    return path


# -----------------------------------------------------------------------------
# Cases and timing
# -----------------------------------------------------------------------------

def test_case_list_covers_both_signs_at_both_latencies():
    cases = detector.case_list()
    assert len(cases) == 26
    assert len(set(cases)) == 26
    for latency in (0.05e-9, 0.6e-9):
        errors = sorted(error for error, d in cases if d == latency)
        assert errors == sorted([s * e for e in (0.01, 0.02, 0.10, 0.30, 0.45) for s in (1, -1)]
                                + [1.50, -0.50, -0.70])


def test_extreme_cases_fit_their_window(cells):
    # +150 %: the falling pair ends 4 T plus the latency after the first edge
    assert detector.window_end(+1.50, 0.6e-9) == pytest.approx(4 * T + 0.6e-9)
    # -70 %: both feedback edges come before the second reference edge
    assert detector.window_end(-0.70, 0.05e-9) == pytest.approx(T)
    assert detector.first_edge(-0.70, 0.05e-9) == pytest.approx(150e-12 + 0.70 * T - 0.05e-9)
    deck, clock, stop = detector.case_deck(corner(cells), +1.50, 0.6e-9)
    first = detector.SETTLE + detector.first_edge(+1.50, 0.6e-9)
    assert clock == pytest.approx(first + 4 * T + 0.6e-9 + detector.TAIL)


def test_expected_bit_is_one_for_a_fast_oscillator():
    assert detector.expected_bit(-0.01) == 1
    assert detector.expected_bit(+0.01) == 0
    for bad in (0.0, math.nan):
        with pytest.raises(ValueError):
            detector.expected_bit(bad)


def test_window_end_known_values():
    assert detector.window_end(+0.45, 0.6e-9) == pytest.approx(T + 0.9 * T + 0.6e-9)
    assert detector.window_end(-0.45, 0.05e-9) == pytest.approx(T)
    assert detector.window_end(+0.01, 0.05e-9) == pytest.approx(1.02 * T + 0.05e-9)
    for error in (-0.8, 2.0):
        with pytest.raises(ValueError):
            detector.window_end(error, 0.1e-9)
    with pytest.raises(ValueError):
        detector.window_end(0.1, -0.1e-9)


def test_first_edge_leads_the_earlier_divided_clock():
    assert detector.first_edge(-0.45, 0.05e-9) == pytest.approx(150e-12 + 0.45 * T - 0.05e-9)
    assert detector.first_edge(+0.10, 0.6e-9) == pytest.approx(150e-12)


def test_case_deck_times_feedback_from_the_restart(cells):
    deck, clock, stop = detector.case_deck(corner(cells), -0.10, 0.6e-9)
    first = detector.SETTLE + detector.first_edge(-0.10, 0.6e-9)
    reference = re.search(r"^vrefs\s+refs 0 pulse\(0 \{vdd\} (\S+) \S+ \S+ (\S+) (\S+)\)", deck, re.M)
    feedback = re.search(r"^vfbs\s+fbs\s+0 pulse\(0 \{vdd\} (\S+) \S+ \S+ (\S+) (\S+)\)", deck, re.M)
    assert float(reference.group(1)) == pytest.approx(first)
    assert float(reference.group(3)) == pytest.approx(T)
    # first feedback edge one feedback period plus the latency after the restart edge
    assert float(feedback.group(1)) == pytest.approx(first - T + 0.9 * T + 0.6e-9)
    assert float(feedback.group(3)) == pytest.approx(0.9 * T)
    assert clock == pytest.approx(first + T + detector.TAIL)
    assert stop == pytest.approx(clock + detector.DECISION)
    assert '.include "header.spice"' in deck and "freq_compare" in deck
    # calibration mode: ofs_en low, trim at 32
    assert "vofs   ofs_en 0 0" in deck
    assert "xfc vdd 0 ref fb det_rst det_en ofs_en 0 0 0 0 det_rst cmp_clk vmid ib_m ib_r 0 0 0 vdd t0 t1 t2 t3 t4 t5 cmp_q freq_compare" in deck


def test_case_deck_steps_finely_through_the_decision(cells):
    deck, clock, stop = detector.case_deck(corner(cells), +0.30, 0.05e-9)
    comb = re.search(r"^vcomb\s+comb 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times = [float(value) for value in comb[2::2]]
    assert times[0] < clock and times[-1] >= stop - 1e-15
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(detector.FINE_STEP)
    assert re.search(r"^\.tran .* uic$", deck, re.M)


# -----------------------------------------------------------------------------
# Pump bias
# -----------------------------------------------------------------------------

def test_case_deck_biases_both_pumps_from_iref(cells):
    deck, _, _ = detector.case_deck(corner(cells), +0.01, 0.05e-9)
    assert "xiref  vdd 0 ib_cp ib_ldo ib_pre ib_m ib_r vmid_bias vb iref" in deck
    assert not re.search(r"^i\w*\s+vdd\s+ib_", deck, re.M | re.I)
    # the other outputs are loaded, and iref's vmid tap stays off the bench's string
    for load in ("ndcp   ib_cp  ib_cp  0 0", "ndldo  ib_ldo ib_ldo 0 0",
                 "ndpre  ib_pre ib_pre 0 0", "ngvb   0      vb     0 0"):
        assert load in deck
    assert "rtop   vdd  vmid 2k" in deck and "rbot   vmid 0    2k" in deck
    assert re.search(r"^wrdata case\.txt .* v\(ib_m\) v\(ib_r\)$", deck, re.M)
    # no second definition of iref beside the corner's own
    assert deck.count(".include") == 2


def test_release_follows_the_start_of_iref(cells):
    deck, _, _ = detector.case_deck(corner(cells), -0.70, 0.05e-9)
    release = float(re.search(r"^vrsts\s+rsts 0 pwl\(0 \{vdd\} (\S+)", deck, re.M).group(1))
    first = float(re.search(r"^vrefs\s+refs 0 pulse\(0 \{vdd\} (\S+)", deck, re.M).group(1))
    assert release == pytest.approx(15.05e-9)
    assert release < first


def test_iref_comes_from_its_schematic_when_the_netlist_lacks_it(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt freq_compare a\n.ends\n")
    schematic = tmp_path / "iref.spice"
    schematic.write_text(IREF)
    monkeypatch.setattr(detector, "IREF_SCHEMATIC", schematic)
    assert detector.iref_source(corner(netlist)) == schematic
    deck, _, _ = detector.case_deck(corner(netlist), +0.01, 0.05e-9)
    assert f'.include "{schematic}"\nxiref  vdd 0 ib_cp' in deck
    monkeypatch.setattr(detector, "IREF_SCHEMATIC", tmp_path / "missing.spice")
    with pytest.raises(ngspice.SimulationError):
        detector.iref_source(corner(netlist))
    with pytest.raises(FileNotFoundError):
        detector.iref_source(corner(tmp_path / "none.spice"))


def bias_wave(slope_m, slope_r, stop=16e-9):
    # bias nodes flat, then ramping by the given V/s over the last ns before the release
    time = np.linspace(0, stop, 3201)
    release = detector.SETTLE + detector.RELEASE
    ramp = np.clip(time - (release - 1e-9), 0, None)
    return {"time": time, "v(ib_m)": 0.30 + slope_m * ramp, "v(ib_r)": 0.31 + slope_r * ramp}, release


def test_bias_drift_takes_the_larger_leg_in_either_order():
    wave, release = bias_wave(0.05e-3 / 1e-9, -0.2e-3 / 1e-9)
    assert detector.bias_drift(wave, release) == pytest.approx(0.2e-3, rel=1e-3)
    wave, release = bias_wave(-0.2e-3 / 1e-9, 0.05e-3 / 1e-9)
    assert detector.bias_drift(wave, release) == pytest.approx(0.2e-3, rel=1e-3)
    # over half the span, half the drift
    assert detector.bias_drift(wave, release, span=0.5e-9) == pytest.approx(0.1e-3, rel=1e-3)


def test_check_bias_refuses_a_bias_still_moving():
    wave, release = bias_wave(0.05e-3 / 1e-9, 0.0)
    assert detector.check_bias(wave, release) == pytest.approx(0.05e-3, rel=1e-3)
    wave, release = bias_wave(0.0, 0.15e-3 / 1e-9)
    with pytest.raises(ValueError, match="still moved"):
        detector.check_bias(wave, release)


def test_check_bias_refuses_an_iref_that_never_started():
    wave, release = bias_wave(0.0, 0.0)
    flat = dict(wave, **{"v(ib_m)": np.zeros_like(wave["time"]), "v(ib_r)": np.zeros_like(wave["time"])})
    with pytest.raises(ValueError, match="not started"):
        detector.check_bias(flat, release)
    # one leg at zero is enough, in either order
    for node in ("v(ib_m)", "v(ib_r)"):
        with pytest.raises(ValueError, match=node[2:-1]):
            detector.check_bias(dict(wave, **{node: np.zeros_like(wave["time"])}), release)


@pytest.mark.parametrize("level", [0.10, 0.60])
def test_check_bias_refuses_a_level_far_off(level):
    wave, release = bias_wave(0.0, 0.0)
    with pytest.raises(ValueError, match="far off"):
        detector.check_bias(dict(wave, **{"v(ib_r)": np.full_like(wave["time"], level)}), release)


@pytest.mark.parametrize("level", [0.292, 0.316, 0.333])
def test_check_bias_passes_the_nominal_levels(level):
    wave, release = bias_wave(0.0, 0.0)
    steady = {name: (np.full_like(values, level) if name != "time" else values) for name, values in wave.items()}
    assert detector.check_bias(steady, release) == pytest.approx(0.0, abs=1e-12)


def test_bias_drift_refuses_a_missing_garbled_or_short_run():
    wave, release = bias_wave(0.0, 0.0)
    with pytest.raises(KeyError):
        detector.bias_drift({name: wave[name] for name in ("time", "v(ib_m)")}, release)
    garbled = dict(wave, **{"v(ib_r)": np.full_like(wave["time"], np.nan)})
    with pytest.raises(ValueError):
        detector.bias_drift(garbled, release)
    short = {name: values[wave["time"] < 10e-9] for name, values in wave.items()}
    with pytest.raises(ValueError):
        detector.bias_drift(short, release)


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def test_decide_reads_levels_and_refuses_garbage():
    assert detector.decide(0.69, 0.7) == 1
    assert detector.decide(0.01, 0.7) == 0
    assert detector.decide(0.35, 0.7) is None
    with pytest.raises(ValueError):
        detector.decide(math.nan, 0.7)


def test_latched_bit_needs_the_strongarm_to_agree():
    assert detector.latched_bit(0.69, 0.01, 0.69, 0.7) == 1
    assert detector.latched_bit(0.01, 0.69, 0.01, 0.7) == 0
    # latch left over from before the clock, outputs say otherwise
    assert detector.latched_bit(0.69, 0.69, 0.01, 0.7) is None
    # no regeneration
    assert detector.latched_bit(0.69, 0.35, 0.35, 0.7) is None
    with pytest.raises(ValueError):
        detector.latched_bit(0.69, math.nan, 0.69, 0.7)


def test_sign_errors_counts_swapped_and_undecided():
    right = [{"error": -0.01, "bit": 1}, {"error": +0.02, "bit": 0}]
    assert detector.sign_errors(right) == 0
    swapped = [{"error": -0.01, "bit": 0}, {"error": +0.02, "bit": 0}]
    assert detector.sign_errors(swapped) == 1
    assert detector.sign_errors(swapped[::-1]) == 1
    undecided = [{"error": -0.01, "bit": None}, {"error": +0.02, "bit": 1}]
    assert detector.sign_errors(undecided) == 2


def test_sign_errors_refuses_missing_or_garbled_results():
    with pytest.raises(ValueError):
        detector.sign_errors([])
    with pytest.raises(ValueError):
        detector.sign_errors([{"error": -0.01, "bit": 2}])
    with pytest.raises(KeyError):
        detector.sign_errors([{"error": -0.01}])


def test_worst_margin_picks_the_least_magnitude_in_any_order():
    values = [0.004, -0.0015, 0.002]
    assert detector.worst_margin(values) == pytest.approx(0.0015)
    assert detector.worst_margin(values[::-1]) == pytest.approx(0.0015)
    for bad in ([], [0.001, math.nan]):
        with pytest.raises(ValueError):
            detector.worst_margin(bad)


def test_gain_and_offset_known_line():
    # vm - vr = -3.4 mV per % of (error - 0.5 %)
    def line(error):
        return -0.34 * (error - 0.005)
    results = [{"error": e, "latency": 0.6e-9, "difference": line(e)} for e in (+0.01, -0.01)]
    slope, offset = detector.gain_and_offset(results, 0.6e-9)
    assert slope == pytest.approx(-0.34)
    assert offset == pytest.approx(0.005)
    flipped = [dict(r, difference=-r["difference"]) for r in results]
    with pytest.raises(ValueError):
        detector.gain_and_offset(flipped, 0.6e-9)
    with pytest.raises(ValueError):
        detector.gain_and_offset(results[:1], 0.6e-9)


# -----------------------------------------------------------------------------
# Waveform readers
# -----------------------------------------------------------------------------

def test_integrators_and_decision_from_a_written_table():
    wave = ngspice.table(CASES / "detector_case.txt", stop=3.3e-9)
    vm, vr = detector.integrators_at(wave, 3.05e-9, 0.7)
    assert vm == pytest.approx(0.353)
    assert vr == pytest.approx(0.3502)
    bit = detector.latched_bit(wave["v(cmp_q)"][-1], wave["v(xfc.xcmp.on)"][-1],
                               wave["v(xfc.xcmp.op)"][-1], 0.7)
    assert bit == 1


def test_read_case_takes_the_named_probes():
    wave = ngspice.table(CASES / "detector_case.txt", stop=3.3e-9)
    vm, vr, bit = detector.read_case(wave, 3.05e-9, 0.7)
    assert (vm, vr, bit) == (pytest.approx(0.353), pytest.approx(0.3502), 1)
    swapped = dict(detector.PROBES, vm="xfc.vr", vr="xfc.vm")
    vm, vr, _ = detector.read_case(wave, 3.05e-9, 0.7, swapped)
    assert vm - vr == pytest.approx(-0.0028)
    with pytest.raises(KeyError):
        detector.read_case(wave, 3.05e-9, 0.7, dict(detector.PROBES, vm="xfc_vm"))


def test_sign_map_keeps_every_case():
    results = [{"error": -0.7, "latency": 0.6e-9, "bit": 1}, {"error": 1.5, "latency": 0.6e-9, "bit": None}]
    assert detector.sign_map(results) == {(-0.7, 0.6e-9): 1, (1.5, 0.6e-9): None}


def test_integrators_refuse_a_pump_still_on_or_no_point_before_the_clock():
    wave = ngspice.table(CASES / "detector_case_pump_on.txt")
    with pytest.raises(ValueError):
        detector.integrators_at(wave, 3.05e-9, 0.7)
    wave = ngspice.table(CASES / "detector_case.txt")
    with pytest.raises(ValueError):
        detector.integrators_at(wave, -1e-12, 0.7)


def test_garbled_short_or_partial_tables_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(CASES / "detector_case_garbled.txt")
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(CASES / "detector_case.txt", stop=3.5e-9)
    wave = ngspice.table(CASES / "detector_case_short.txt")
    with pytest.raises(KeyError):
        detector.integrators_at(wave, 0.5e-9, 0.7)


# -----------------------------------------------------------------------------
# Threshold legs
# -----------------------------------------------------------------------------

def legged_results(gain=0.36, offset=0.0012, band=0.085, monitor_gain=4.4, monitor_offset=-0.0026, watch=0.0138):
    """vm - vr on straight lines in V per unit error, each leg moving the turn
    towards fast by its threshold."""
    results = []
    for error, latency in detector.case_list():
        results.append({"error": error, "latency": latency, "difference": -gain * (error - offset)})
    for error, latency, mode, leg in detector.threshold_cases():
        slope, turn = (monitor_gain, monitor_offset) if mode == detector.MODE_MONITOR else (gain, offset)
        turn -= {None: 0.0, "thr0": watch, "thr1": band}[leg]
        results.append({"error": error, "latency": latency, "mode": mode, "leg": leg,
                        "difference": -slope * (error - turn)})
    return results


def test_threshold_cases_assert_each_leg_once_near_its_turn():
    cases = detector.threshold_cases()
    assert len(cases) == len(set(cases)) == 4
    assert (-0.08, detector.LATENCIES[0], 0, "thr1") in cases
    assert (-0.02, detector.LATENCIES[0], 1, "thr0") in cases
    assert {(+0.01, 1, None), (-0.01, 1, None)} <= {(e, m, leg) for e, _, m, leg in cases}


def test_thresholds_known_shifts_and_monitor_gain():
    legs = detector.thresholds(legged_results())
    assert legs["theta_band"] == pytest.approx(0.085)
    assert legs["theta_monitor"] == pytest.approx(0.0138)
    assert legs["monitor_slope"] == pytest.approx(-4.4)
    # unequal thresholds in the other order stay with their own legs
    legs = detector.thresholds(legged_results(band=0.0138, watch=0.085))
    assert (legs["theta_band"], legs["theta_monitor"]) == pytest.approx((0.0138, 0.085))


def test_threshold_is_the_shift_from_the_plain_turn_not_the_turn():
    # a large plain offset must not enter the threshold
    legs = detector.thresholds(legged_results(offset=0.02, monitor_offset=-0.01))
    assert legs["theta_band"] == pytest.approx(0.085)
    assert legs["theta_monitor"] == pytest.approx(0.0138)


def test_threshold_refuses_a_leg_that_lowers_vr():
    with pytest.raises(ValueError, match="only raises vr"):
        detector.thresholds(legged_results(band=-0.02))


@pytest.mark.parametrize("drop", [
    lambda r: r.get("leg") == "thr1",
    lambda r: r.get("leg") == "thr0",
    lambda r: r.get("mode") == 1 and r.get("leg") is None and r["error"] < 0,
    lambda r: r.get("mode", 0) == 0 and r.get("leg") is None and r["error"] == +0.01
              and r["latency"] == detector.LATENCIES[0],
])
def test_thresholds_refuse_a_missing_case(drop):
    with pytest.raises(ValueError):
        detector.thresholds([result for result in legged_results() if not drop(result)])


def test_thresholds_refuse_a_repeated_or_garbled_leg_case():
    results = legged_results()
    repeated = results + [dict(next(r for r in results if r.get("leg") == "thr1"), error=-0.05)]
    with pytest.raises(ValueError, match="one expected"):
        detector.thresholds(repeated)
    garbled = [dict(r, difference=math.nan) if r.get("leg") == "thr0" else r for r in results]
    with pytest.raises(ValueError):
        detector.thresholds(garbled)


def test_leg_case_deck_asserts_the_leg_for_one_period(cells):
    deck, clock, _ = detector.case_deck(corner(cells), -0.02, 0.05e-9, mode=1, leg="thr0")
    first = detector.SETTLE + detector.first_edge(-0.02, 0.05e-9)
    points = re.search(r"^vlegs\s+legs 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times = [float(value) for value in points[0::2]]
    assert times[1] == pytest.approx(first)
    assert times[3] - times[1] == pytest.approx(T)
    assert times[-1] < clock
    assert "xdleg  legs thr0 vdd driver" in deck and "vmode  mode0 0 {vdd}" in deck
    assert "ofs_en mode0 0 thr0 0 det_rst" in deck
    deck, _, _ = detector.case_deck(corner(cells), -0.08, 0.05e-9, leg="thr1")
    assert "ofs_en 0 0 0 thr1 det_rst" in deck and "vmode" not in deck


def test_leg_case_deck_refuses_a_given_circuit_or_unknown_leg(cells):
    with pytest.raises(ValueError):
        detector.case_deck(corner(cells), -0.08, 0.05e-9, circuit="xfc a b freq_compare\n", leg="thr1")
    with pytest.raises(ValueError):
        detector.case_deck(corner(cells), -0.08, 0.05e-9, leg="thr2")
