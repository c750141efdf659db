# =============================================================================
# test_rctrim.py    RC-trim factor, residual, search and strobe reading
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import ngspice
import rctrim


def corner(scale=1.0, folder=Path("run"), netlist=Path("cells.spice")):
    return ngspice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0,
                          params={"rscale": scale, "cscale": scale, "cw": 1.5e-16, "sigvt1": 0.034},
                          header=Path("header.spice"), netlist=netlist, folder=folder)


# -----------------------------------------------------------------------------
# Factor and residual
# -----------------------------------------------------------------------------

def test_factor_known_values():
    assert rctrim.factor(0) == pytest.approx(0.64)
    assert rctrim.factor(8) == pytest.approx(1.0009, abs=1e-4)
    assert rctrim.factor(15) == pytest.approx(1.4804, abs=1e-4)
    assert rctrim.factor(9) / rctrim.factor(8) == pytest.approx(1.0575)


@pytest.mark.parametrize("code", [-1, 16, 1.5, True, None, "8"])
def test_factor_refuses_a_code_outside_four_bits(code):
    with pytest.raises(ValueError):
        rctrim.factor(code)


def test_residual_at_the_corners():
    assert rctrim.residual_pct(8, 1.0, 1.0) == pytest.approx(-0.10, abs=0.01)
    assert rctrim.residual_pct(15, 1.2, 1.2) == pytest.approx(-2.73, abs=0.01)
    assert rctrim.residual_pct(14, 1.2, 1.2) == pytest.approx(+2.86, abs=0.01)
    assert rctrim.residual_pct(0, 0.8, 0.8) == pytest.approx(0.0, abs=1e-9)
    assert rctrim.residual_pct(1, 0.8, 0.8) == pytest.approx(-5.44, abs=0.01)


def test_residual_sign_follows_the_passives():
    assert rctrim.residual_pct(7, 1.0, 1.0) > 5
    assert rctrim.residual_pct(9, 1.0, 1.0) < -5
    assert rctrim.residual_pct(8, 2.0, 1.0) == pytest.approx(99.8, abs=0.1)
    assert rctrim.residual_pct(8, 1.2, 0.8) == rctrim.residual_pct(8, 0.8, 1.2)


@pytest.mark.parametrize("rscale, cscale", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_residual_refuses_a_garbled_scale(rscale, cscale):
    with pytest.raises(ValueError):
        rctrim.residual_pct(8, rscale, cscale)


# -----------------------------------------------------------------------------
# Margin
# -----------------------------------------------------------------------------

def test_margin_half_a_code_below_vmid():
    vmid = 0.35
    assert rctrim.margin_codes(vmid / 1.0575 ** 0.5, vmid) == pytest.approx(0.5)
    assert rctrim.margin_codes(vmid / 1.0575 ** 2, vmid) == pytest.approx(2.0)


def test_margin_is_negative_above_vmid_in_both_orders():
    assert rctrim.margin_codes(0.37, 0.35) < 0
    assert rctrim.margin_codes(0.33, 0.35) > 0
    assert rctrim.margin_codes(0.37, 0.35) == pytest.approx(-rctrim.margin_codes(0.35, 0.37))


@pytest.mark.parametrize("ramp, vmid", [(0.0, 0.35), (0.2, 0.0), (math.nan, 0.35), (0.2, math.inf)])
def test_margin_refuses_levels_at_the_rail_or_missing(ramp, vmid):
    with pytest.raises(ValueError):
        rctrim.margin_codes(ramp, vmid)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def threshold(crossing):
    """cmp_q of an ideal ramp that meets vmid at a fractional code."""
    return lambda code: 1 if code > crossing else 0


@pytest.mark.parametrize("crossing", [c + 0.5 for c in range(-1, 16)])
def test_search_keeps_the_highest_code_below_the_crossing(crossing):
    code, steps = rctrim.search(threshold(crossing))
    assert code == min(15, max(0, math.floor(crossing)))
    assert len(steps) == 4


def test_search_runs_msb_first():
    _, steps = rctrim.search(threshold(5.5))
    assert steps == [(8, 1), (4, 0), (6, 1), (5, 0)]
    _, steps = rctrim.search(threshold(10.5))
    assert steps == [(8, 0), (12, 1), (10, 0), (11, 1)]


@pytest.mark.parametrize("answer", [None, 2, -1, 0.5])
def test_search_refuses_an_answer_that_is_not_a_decision(answer):
    with pytest.raises(ValueError):
        rctrim.search(lambda code: answer)


# -----------------------------------------------------------------------------
# Strobe reading
# -----------------------------------------------------------------------------

def wave(release=2e-9, strobes=(5.2e-9,), glitch=None, vdd=0.7):
    time = np.linspace(0, 6e-9, 6001)
    rst = np.where((time > 0.3e-9) & (time < release), vdd, 0.0)
    clk = np.zeros_like(time)
    for strobe in strobes:
        clk[time >= strobe] = vdd
    if glitch is not None:
        clk[(time > glitch) & (time < glitch + 30e-12)] = vdd
    ramp = np.where(time > release, 0.1e9 * (time - release), 0.0)
    return {"time": time, "v(int_rst)": rst, "v(cmp_clk)": clk, "v(vm)": ramp,
            "v(vr)": np.full_like(time, 0.351), "v(vmid)": np.full_like(time, 0.35)}


def test_levels_at_strobe_known_ramp():
    vm, vr, vmid, ramp_time = rctrim.levels_at_strobe(wave(), 0.7)
    assert ramp_time == pytest.approx(3.2e-9, abs=2e-12)
    assert vm == pytest.approx(0.32, abs=1e-3)
    assert (vr, vmid) == (0.351, 0.35)


def test_levels_at_strobe_ignores_a_glitch_before_the_release():
    vm, _, _, ramp_time = rctrim.levels_at_strobe(wave(glitch=1e-9), 0.7)
    assert ramp_time == pytest.approx(3.2e-9, abs=2e-12)


def test_levels_at_strobe_refuses_two_strobes_or_no_release():
    with pytest.raises(ValueError):
        rctrim.levels_at_strobe(wave(glitch=3e-9), 0.7)
    with pytest.raises(ValueError):
        rctrim.levels_at_strobe(wave(strobes=()), 0.7)
    broken = wave()
    broken["v(int_rst)"] = np.zeros_like(broken["time"])
    with pytest.raises(ValueError):
        rctrim.levels_at_strobe(broken, 0.7)


# -----------------------------------------------------------------------------
# Deck and the whole search
# -----------------------------------------------------------------------------

def test_case_deck_sets_the_code_and_one_period_of_ramp():
    deck, release, strobe, stop = rctrim.case_deck(corner(), 5, "xcmp vdd 0 vm vr cmp_clk cmp_q comparator")
    main = next(line for line in deck.splitlines() if line.startswith("xmain"))
    replica = next(line for line in deck.splitlines() if line.startswith("xrep"))
    assert main.split()[6] == "vdd" and main.split()[12:16] == ["vdd", "0", "vdd", "0"]
    assert replica.split()[6] == "0" and replica.split()[12:16] == ["0", "0", "0", "0"]
    assert strobe - release == pytest.approx(rctrim.RAMP_PERIODS * rctrim.PERIOD)
    assert stop > strobe
    with pytest.raises(ValueError):
        rctrim.case_deck(corner(), 16, "xcmp vdd 0 vm vr cmp_clk cmp_q comparator")


def test_compare_turns_an_unreadable_run_into_a_simulation_error(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "")
    twice = wave(glitch=3e-9)
    twice.update({"v(cmp_q)": np.zeros(6001), "v(xcmp.on)": np.zeros(6001), "v(xcmp.op)": np.zeros(6001)})
    monkeypatch.setattr(ngspice, "table", lambda path, stop=None: twice)
    cells = tmp_path / "cells.spice"
    cells.write_text(PLAIN)
    with pytest.raises(ngspice.SimulationError):
        rctrim.compare(corner(netlist=cells), 8, tmp_path)
    del twice["v(xcmp.on)"]
    with pytest.raises(ngspice.SimulationError):
        rctrim.compare(corner(netlist=cells), 8, tmp_path)


def test_compare_reads_a_clean_decision(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "")
    clean = wave()
    clean.update({"v(cmp_q)": np.full(6001, 0.7), "v(xcmp.on)": np.zeros(6001), "v(xcmp.op)": np.full(6001, 0.7)})
    monkeypatch.setattr(ngspice, "table", lambda path, stop=None: clean)
    cells = tmp_path / "cells.spice"
    cells.write_text(PLAIN)
    result = rctrim.compare(corner(netlist=cells), 8, tmp_path)
    assert result["bit"] == 1
    assert result["vm"] == pytest.approx(0.32, abs=1e-3)
    clean["v(xcmp.on)"], clean["v(xcmp.op)"] = clean["v(xcmp.op)"], clean["v(xcmp.on)"]
    with pytest.raises(ngspice.SimulationError):
        rctrim.compare(corner(netlist=cells), 8, tmp_path)


def fake_compare(crossing, calls):
    def compare(corner, code, folder):
        calls.append(code)
        return {"code": code, "bit": 1 if code > crossing else 0, "vm": 0.35 * 1.0575 ** (code - crossing),
                "vr": 0.35, "vmid": 0.35, "ramp_time": 3.2e-9}
    return compare


def test_measure_reports_code_residual_and_margin(monkeypatch):
    calls = []
    monkeypatch.setattr(rctrim, "compare", fake_compare(8.5, calls))
    result = rctrim.measure(corner())
    assert calls == [8, 12, 10, 9]
    assert result["code"] == 8
    assert result["margin_codes"] == pytest.approx(0.5)
    assert result["residual_pct"] == pytest.approx(-0.10, abs=0.01)


def test_measure_runs_the_chosen_code_when_no_step_did(monkeypatch):
    calls = []
    monkeypatch.setattr(rctrim, "compare", fake_compare(-0.7, calls))
    result = rctrim.measure(corner(0.8))
    assert calls == [8, 4, 2, 1, 0]
    assert result["code"] == 0
    assert result["margin_codes"] == pytest.approx(-0.7)
    assert result["residual_pct"] == pytest.approx(0.0, abs=1e-9)


def test_measure_passes_a_failed_run_on(monkeypatch):
    def failing(corner, code, folder):
        raise ngspice.SimulationError("timestep too small")
    monkeypatch.setattr(rctrim, "compare", failing)
    with pytest.raises(ngspice.SimulationError):
        rctrim.measure(corner())


# -----------------------------------------------------------------------------
# Comparator pins
# -----------------------------------------------------------------------------

PLAIN = ".subckt comparator vdd vss vm vr cmp_clk cmp_q\n.ends\n"
TRIMMED = ".subckt comparator vdd vss vm vr cmp_clk t0 t1 t2\n+ t3 t4 t5 cmp_q\n.ends\n"


def test_comparator_line_without_trim():
    assert rctrim.comparator_line(PLAIN) == "xcmp  vdd 0 vm vr cmp_clk cmp_q comparator"


def test_comparator_line_puts_the_trim_at_no_correction():
    line = rctrim.comparator_line("* other\n" + TRIMMED)
    assert line == "xcmp  vdd 0 vm vr cmp_clk 0 0 0 0 0 vdd cmp_q comparator"


def test_comparator_line_refuses_an_unknown_pin_or_no_comparator():
    with pytest.raises(ValueError):
        rctrim.comparator_line(PLAIN.replace("cmp_clk", "clk"))
    with pytest.raises(ValueError):
        rctrim.comparator_line(".subckt mpump vdd vss v\n.ends\n")
