# =============================================================================
# test_offset.py    Offset bench: flattening, draws, search and readers
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import detector
import ngspice
import offset


NETLIST = """\
* two levels
.subckt inner a b vss
N1 a b mid vss nmos_lvt nfin=4 l=20n
N2 mid b vss vss nmos_lvt nfin=16 l=20n
CW1 mid 0 { cw }
.ends
.subckt outer x y vss
xi1 x y vss inner
xi2 y x
+ vss inner
.ends
"""


COMPARE = """\
.subckt freq_compare vdd vss ref fb det_rst det_en ofs_en mode0 mode1 thr0 thr1
+ int_rst cmp_clk vmid ib_m ib_r rc0 rc1 rc2 rc3 t0 t1 t2 t3 t4 t5 cmp_q
N1 ib_m ib_m vss vss nmos_lvt nfin=6 l=20n
N2 ib_r ib_r vss vss nmos_lvt nfin=6 l=20n
.ends
"""


def corner(netlist=Path("cells.spice")):
    return ngspice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0,
                          params={"rscale": 1.0, "cscale": 1.0, "cw": 1.5e-16, "sigvt1": 0.034},
                          header=Path("header.spice"), netlist=Path(netlist),
                          folder=Path("run"))


# -----------------------------------------------------------------------------
# Flattening and mismatch
# -----------------------------------------------------------------------------

def test_flatten_names_every_instance_and_keeps_ports():
    cells = offset.subcircuits(NETLIST)
    elements = offset.flatten(cells, "outer", ["p", "q", "0"], "top_")
    keys = [key for _, key, _, _ in elements]
    assert keys == ["top_xi1_N1", "top_xi1_N2", "top_xi1_CW1",
                    "top_xi2_N1", "top_xi2_N2", "top_xi2_CW1"]
    nodes = {key: found for _, key, found, _ in elements}
    assert nodes["top_xi1_N1"] == ["p", "q", "top_xi1_mid", "0"]
    # the continuation line carries the second instance's ground
    assert nodes["top_xi2_N1"] == ["q", "p", "top_xi2_mid", "0"]
    assert nodes["top_xi1_CW1"] == ["top_xi1_mid", "0"]


def test_flatten_refuses_unknown_cells_kinds_and_pin_counts():
    cells = offset.subcircuits(NETLIST)
    with pytest.raises(ValueError):
        offset.flatten(cells, "missing", [], "")
    with pytest.raises(ValueError):
        offset.flatten(cells, "outer", ["p", "q"], "")
    with pytest.raises(ValueError):
        offset.flatten(offset.subcircuits(".subckt bad a\nL1 a 0 1n\n.ends\n"), "bad", ["a"], "")
    for broken in (".subckt open a\nN1 a a a a nmos_lvt\n", ".ends\n", "+ a b\n"):
        with pytest.raises(ValueError):
            offset.subcircuits(broken)


def test_draw_depends_on_seed_and_name_alone():
    first = offset.threshold_shift(3, "xfc_xcmp_N2", 240, 0.034)
    assert offset.threshold_shift(3, "xfc_xcmp_N2", 240, 0.034) == first
    assert offset.threshold_shift(4, "xfc_xcmp_N2", 240, 0.034) != first
    assert offset.threshold_shift(3, "xfc_xcmp_N3", 240, 0.034) != first
    assert offset.threshold_shift(None, "xfc_xcmp_N2", 240, 0.034) == 0.0


def test_draw_sigma_scales_with_fins():
    one = [offset.threshold_shift(seed, "n", 1, 0.034) for seed in range(4000)]
    many = [offset.threshold_shift(seed, "n", 16, 0.034) for seed in range(4000)]
    assert np.std(one) == pytest.approx(0.034, rel=0.05)
    assert np.std(many) == pytest.approx(0.034 / 4, rel=0.05)


def test_fins_reads_nfin_and_nf():
    assert offset.fins(["nmos_lvt", "nfin=16", "l=20n"]) == 16
    assert offset.fins(["nmos_lvt", "nfin=4", "nf=3"]) == 12
    with pytest.raises(ValueError):
        offset.fins(["nmos_lvt", "nfin=0"])


def test_element_lines_give_each_fin_device_its_shift():
    cells = offset.subcircuits(NETLIST)
    elements = offset.flatten(cells, "outer", ["p", "q", "0"], "top_")
    lines = offset.element_lines(elements, 7, 0.034).splitlines()
    assert lines[0].startswith("Ntop_xi1_N1 p q top_xi1_mid 0 nmos_lvt nfin=4 l=20n delvtrand=")
    assert lines[2] == "Ctop_xi1_CW1 top_xi1_mid 0 { cw }"
    shifts = [float(line.split("delvtrand=")[1]) for line in lines if "delvtrand" in line]
    assert len(shifts) == 4 and len(set(shifts)) == 4
    nominal = offset.element_lines(elements, None, 0.034)
    assert nominal.count("delvtrand=0\n") == 4


def test_flat_probes_follow_the_hierarchy():
    assert offset.node_name("xfc.xcmp.on") == "xfc_xcmp_on"
    assert offset.FLAT_PROBES["vm"] == "xfc_vm"
    assert offset.FLAT_PROBES["cmp_q"] == "cmp_q"


# -----------------------------------------------------------------------------
# Successive approximation
# -----------------------------------------------------------------------------

def search(offset_codes):
    """The search against a path whose decision turns to 1 above offset_codes."""
    code = 0
    for bit in offset.trial_codes():
        trial = code | (1 << bit)
        code = offset.next_code(trial, bit, int(trial > offset_codes))
    return code


def test_search_lands_on_the_code_below_the_turn():
    assert offset.trial_codes() == [5, 4, 3, 2, 1, 0]
    for turn in (0.5, 17.3, 32.0, 40.9, 62.5):
        assert search(turn) == math.floor(turn)
    # a higher code leans to 1, so a path that reads fast at 32 ends lower
    assert search(20.2) < 32 < search(44.7)


def test_search_at_the_ends_is_not_converged():
    assert search(70) == 63 and not offset.converged(63, [(63, 0, 0.0)])
    assert search(-5) == 0 and not offset.converged(0, [(1, 1, 0.0)])
    assert offset.converged(31, [(31, 0, 0.0)])
    with pytest.raises(ValueError):
        offset.next_code(32, 5, None)


def test_trim_levels_are_offset_binary():
    assert detector.trim_levels(32) == [0, 0, 0, 0, 0, 1]
    assert detector.trim_levels(5) == [1, 0, 1, 0, 0, 0]
    for bad in (-1, 64, 2.5):
        with pytest.raises(ValueError):
            detector.trim_levels(bad)


# -----------------------------------------------------------------------------
# Bisection and figures
# -----------------------------------------------------------------------------

def bisection_text(turn, vdd=0.7, flip=None, low=-offset.TRIP_SPAN, high=offset.TRIP_SPAN,
                   passes=offset.TRIP_PASSES):
    lines = []
    for index in range(passes):
        middle = (low + high) / 2
        split = vdd if middle > turn else -vdd
        if index == flip:
            split = -split
        lines.append(f"pass {index} middle {middle:.9g} split {split:.6g} end 5E-10")
        if split > 0:
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


def test_bisection_finds_a_known_trip_of_either_sign():
    resolution = 2 * offset.TRIP_SPAN / 2 ** offset.TRIP_PASSES
    for turn in (+3.3e-3, -7.9e-3):
        assert offset.bisection(bisection_text(turn), 0.7) == pytest.approx(turn, abs=resolution)


def test_bisection_refuses_missing_weak_or_rearranged_passes():
    text = bisection_text(2e-3)
    with pytest.raises(ValueError):
        offset.bisection("\n".join(text.splitlines()[:-1]), 0.7)
    with pytest.raises(ValueError):
        offset.bisection(text.replace("split 0.7 ", "split 0.2 ", 1), 0.7)
    with pytest.raises(ValueError):
        offset.bisection(text.replace("end 5E-10", "end 3E-10", 1), 0.7)
    with pytest.raises(ValueError):
        offset.bisection(bisection_text(2e-3, flip=2).replace("pass 3 middle", "pass 3 middle 1", 1), 0.7)
    with pytest.raises(ValueError):
        offset.bisection(bisection_text(0.05), 0.7)


def test_trip_window_lies_on_the_full_grid_around_its_estimate():
    cell = offset.TRIP_CELL
    assert cell == pytest.approx(0.1e-3)
    for estimate in (1.95e-3, -5.43e-3, 0.0):
        low, high = offset.trip_window(estimate, 6)
        assert high - low == pytest.approx(64 * cell)
        assert low < estimate < high
        assert abs((low + high) / 2 - estimate) <= cell
        steps = (low + offset.TRIP_SPAN) / cell
        assert steps == pytest.approx(round(steps), abs=1e-6)
    # clamped inside the full span at either end
    assert offset.trip_window(25e-3, 7) == pytest.approx((offset.TRIP_SPAN - 128 * cell, offset.TRIP_SPAN))
    assert offset.trip_window(-25e-3, 7) == pytest.approx((-offset.TRIP_SPAN, -offset.TRIP_SPAN + 128 * cell))
    assert offset.trip_window(0.0, offset.TRIP_PASSES) == pytest.approx((-offset.TRIP_SPAN, offset.TRIP_SPAN))
    for bad in ((math.nan, 6), (0.0, 0), (0.0, 10), (0.0, 2.5)):
        with pytest.raises(ValueError):
            offset.trip_window(*bad)


def test_narrow_search_ends_in_the_cell_of_the_full_search():
    for turn, estimate in ((+1.234e-3, +0.4e-3), (-5.471e-3, -3.4e-3), (+7.55e-3, +9.8e-3)):
        full = offset.bisection(bisection_text(turn), 0.7)
        for passes in (offset.AFTER_PASSES, offset.BEFORE_PASSES):
            low, high = offset.trip_window(estimate, passes)
            text = bisection_text(turn, low=low, high=high, passes=passes)
            assert offset.bisection(text, 0.7, low=low, high=high, count=passes) == pytest.approx(full, abs=1e-9)


def test_narrow_search_refuses_a_turn_beyond_its_span():
    low, high = offset.trip_window(0.0, offset.AFTER_PASSES)
    for turn in (high + 1e-3, low - 1e-3):
        text = bisection_text(turn, low=low, high=high, passes=offset.AFTER_PASSES)
        with pytest.raises(offset.OutsideSpan):
            offset.bisection(text, 0.7, low=low, high=high, count=offset.AFTER_PASSES)
    # a narrow run read as a full one has too few passes
    text = bisection_text(0.5e-3, low=low, high=high, passes=offset.AFTER_PASSES)
    with pytest.raises(ValueError):
        offset.bisection(text, 0.7)
    # and a full run read against the narrow span does not bisect it
    with pytest.raises(ValueError):
        offset.bisection(bisection_text(0.5e-3), 0.7, low=low, high=high, count=offset.TRIP_PASSES)


def test_residual_known_values_and_sign():
    # 3.7 mV per % of period; vm - vr read at +0.3 %
    gain = 0.37
    assert offset.residual(-1.11e-3, 0.0, gain) == pytest.approx(0.0, abs=1e-12)
    # a trip 0.37 mV above the reading turns the decision 0.1 % earlier
    assert offset.residual(-1.11e-3, 0.37e-3, gain) == pytest.approx(-0.001)
    assert offset.residual(-1.11e-3, -0.37e-3, gain) == pytest.approx(+0.001)
    for bad in (0.0, -0.37, math.nan):
        with pytest.raises(ValueError):
            offset.residual(-1.11e-3, 0.0, bad)


def test_three_sigma_is_mean_magnitude_plus_three_deviations():
    values = [0.001, -0.001, 0.003, -0.003]
    expected = 3 * np.std(values, ddof=1)
    assert offset.three_sigma(values) == pytest.approx(expected)
    assert offset.three_sigma(values[::-1]) == pytest.approx(expected)
    shifted = [value - 0.002 for value in values]
    assert offset.three_sigma(shifted) == pytest.approx(0.002 + expected)
    for bad in ([0.001], [0.001, math.nan]):
        with pytest.raises(ValueError):
            offset.three_sigma(bad)


# -----------------------------------------------------------------------------
# Decks and readers
# -----------------------------------------------------------------------------

def test_trip_deck_bisects_around_its_comparator():
    cells = offset.subcircuits(NETLIST)
    elements = offset.flatten(cells, "inner", ["vm", "vr", "0"], "xfc_xcmp_")
    deck = offset.trip_deck(corner(), elements, 5, 40, )
    assert "vt3    t3   0 {vdd*1}" in deck and "vt5    t5   0 {vdd*1}" in deck
    assert "alterparam dv = $&middle" in deck
    assert f"while pass < {offset.TRIP_PASSES}" in deck
    assert "let low = -0.0256" in deck and "let high = 0.0256" in deck
    assert "Nxfc_xcmp_N1 vm vr xfc_xcmp_mid 0" in deck
    comb = next(line for line in deck.splitlines() if line.startswith("vcomb"))
    times = [float(word) for word in comb[comb.index("(") + 1:-1].split()[2::2]]
    assert times[0] == pytest.approx(offset.PASS_LENGTH / 2 - 25e-12)
    assert times[-1] == pytest.approx(offset.PASS_LENGTH)
    assert np.allclose(np.diff(times), 5e-12)
    narrow = offset.trip_deck(corner(), elements, 5, 40, -4.2e-3, 2.2e-3, 6)
    assert "let low = -0.0042" in narrow and "let high = 0.0022" in narrow
    assert "while pass < 6" in narrow


def test_trim_deck_feeds_both_inputs_from_the_reference(tmp_path):
    deck, clock, stop = detector.case_deck(corner(), 0.0, offset.COPY_ALLOW, code=17,
                                           offset_trim=True, circuit="* body\n",
                                           probes=offset.FLAT_PROBES, bias="* bias\n")
    assert "vofs   ofs_en 0 {vdd}" in deck
    assert "vfbs   fbs  0 {vdd}" in deck
    assert ".ic v(vmid)={vdd/2} v(xfc_vm)={vdd/2} v(xfc_vr)={vdd/2}" in deck
    assert "vt0    t0   0 {vdd*1}" in deck and "vt5    t5   0 {vdd*0}" in deck
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt iref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb\n.ends\n")
    calibration, _, _ = detector.case_deck(corner(netlist), 0.003, 0.3e-9)
    assert "vofs   ofs_en 0 0" in calibration
    assert "vt5    t5   0 {vdd*1}" in calibration


def square(time, start, period=1e-9, width=0.5e-9, edge=20e-12):
    phase = (time - start) % period
    level = np.where(phase < width, 0.7, 0.0)
    level = np.where(phase < edge, 0.7 * phase / edge, level)
    return np.where(time < start, 0.0, level)


def test_copy_delay_of_a_known_lag():
    # reference rising at 1 and 2 ns, copy 0.15 ns behind it
    time = np.arange(0, 3.2e-9, 5e-12)
    wave = {"time": time, "v(ref)": square(time, 1.0e-9),
            f"v({offset.COPY_NODE})": square(time, 1.15e-9)}
    assert offset.copy_delay(wave, 3.0e-9, 0.7) == pytest.approx(0.15e-9, abs=2e-12)
    with pytest.raises(ValueError):
        offset.copy_delay(wave, 0.5e-9, 0.7)
    flat = dict(wave)
    flat[f"v({offset.COPY_NODE})"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        offset.copy_delay(flat, 3.0e-9, 0.7)


def test_trim_reach_in_sigmas_of_the_whole_offset():
    total = [0.004, -0.004, 0.002, -0.002]
    sigma = np.std(total, ddof=1)
    assert offset.trim_reach(0.36e-3, total) == pytest.approx(32 * 0.36e-3 / sigma)
    shifted = [value + 0.001 for value in total]
    assert offset.trim_reach(0.36e-3, shifted) == pytest.approx((32 * 0.36e-3 - 0.001) / sigma)
    assert offset.trim_reach(0.36e-3, [-value for value in shifted]) == pytest.approx((32 * 0.36e-3 - 0.001) / sigma)
    for bad in ((0.0, total), (0.36e-3, [0.001]), (0.36e-3, [0.001, math.nan])):
        with pytest.raises(ValueError):
            offset.trim_reach(*bad)


def test_compare_deck_seeds_every_device_of_iref():
    # iref as netlisted from its schematic by make netlists
    cells = offset.subcircuits(COMPARE + detector.IREF_SCHEMATIC.read_text())
    elements = offset.compare_elements(cells)
    devices = [words for words in cells["iref"][1] if words[0][0].lower() == "n"]
    assert len(devices) >= 12

    draws = {}
    for seed in (1, 2):
        deck, _, _ = offset.compare_deck(corner(), elements, seed, 32)
        lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("Nxiref_")}
        assert len(lines) == len(devices)
        for words in devices:
            key = offset.BIAS_TOP + words[0]
            line = lines["N" + key]
            shift = offset.threshold_shift(seed, key, offset.fins(words[5:]), 0.034)
            assert line.endswith(f" delvtrand={shift:.6g}") and shift != 0
            draws[seed, words[0]] = shift
        # both legs feed the pumps, one each
        assert lines["Nxiref_NO4"].startswith("Nxiref_NO4 ib_m xiref_pbias vdd vdd pmos_lvt nfin=4")
        assert lines["Nxiref_NO5"].startswith("Nxiref_NO5 ib_r xiref_pbias vdd vdd pmos_lvt nfin=4")
        assert "\nNxfc_N1 ib_m ib_m 0 0 nmos_lvt nfin=6 l=20n delvtrand=" in deck
    for leg in ("NO4", "NO5"):
        assert draws[1, leg] != draws[2, leg]

    nominal, _, _ = offset.compare_deck(corner(), elements, None, 32)
    assert sum(line.startswith("Nxiref_") and line.endswith(" delvtrand=0")
               for line in nominal.splitlines()) == len(devices)


def test_compare_deck_refuses_a_path_without_iref():
    cells = offset.subcircuits(COMPARE)
    path = offset.flatten(cells, "freq_compare", offset.COMPARE_PORTS, offset.TOP)
    with pytest.raises(ValueError, match="iref"):
        offset.compare_deck(corner(), path, 1, 32)
    with pytest.raises(ValueError):
        offset.compare_elements(cells)
