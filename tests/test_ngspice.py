# =============================================================================
# test_ngspice.py    Bench module: corner, log checks, crossings
# =============================================================================

import numpy as np
import pytest

import ngspice


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
        "SIGNOFF_TEMP": "-40", "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2",
        "SIGNOFF_CW": "1.5e-16", "SIGNOFF_SIGVT1": "0.034",
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
    }


# Corner
def test_corner_reads_environment(tmp_path):
    found = ngspice.corner(environment(tmp_path))
    assert found.name == "ss_cold" and found.vdd == 0.665 and found.temp == -40
    assert found.params["rscale"] == 1.2 and found.params["cw"] == 1.5e-16


def test_corner_missing_header_fails(tmp_path):
    given = environment(tmp_path)
    del given["SIGNOFF_HEADER"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner(given)


def test_corner_missing_file_fails(tmp_path):
    given = environment(tmp_path)
    given["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner(given)


# Log checks
@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xring", "doAnalyses: TRAN:  Timestep too small",
    "Warning: singular matrix:  check node n3", "simulation(s) aborted",
    "Warning : IC on non-existent node xdut.xring.n9"])
def test_check_rejects_failed_runs(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(f"Doing analysis at TEMP = 25\n{line}\n", "case")


def test_check_rejects_run_without_analysis():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("Circuit: ring\n", "case")


def test_check_accepts_clean_run():
    ngspice.check("Doing analysis at TEMP = 25\nNo. of Data Rows : 2001\n", "case")


def test_measures_reads_values():
    values = ngspice.measures("t1                  =  2.123185e-10\nfreq = 7.5e9 at= 1\n")
    assert values == {"t1": 2.123185e-10, "freq": 7.5e9}


# Waveform table
def test_table_reads_and_checks_end(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 0.7\n2e-9 0\n")
    columns = ngspice.table(path, stop=2e-9)
    assert list(columns) == ["time", "v(a)"]
    assert columns["v(a)"][1] == 0.7
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(path, stop=3e-9)


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(tmp_path / "absent.txt")


# Crossings
def test_crossings_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    rises = ngspice.crossings(t, v, 0.35, "rise")
    falls = ngspice.crossings(t, v, 0.35, "fall")
    assert np.allclose(np.diff(rises), 1e-9, rtol=1e-6)
    assert np.allclose(falls[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)
    assert np.allclose(rises[:2], [1e-9, 2e-9], atol=1e-13)


def test_crossings_bad_edge_fails():
    with pytest.raises(ValueError):
        ngspice.crossings([0, 1], [0, 1], 0.5, "up")


# Timed runs: the CPU of the ngspice process, and a failed run raises
BUSY_DECK = """* timed run
r1 a 0 1k
c1 a 0 1p
v1 b 0 sin(0 1 1e9)
r2 b a 1k
.tran 0.1p 200n
.control
run
.endc
.end
"""


def test_run_timed_counts_cpu(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(ngspice, "_spiceinit", lambda folder: None)
    short, short_cpu = ngspice.run_timed(BUSY_DECK.replace("200n", "20n"), tmp_path / "short", "deck")
    long, long_cpu = ngspice.run_timed(BUSY_DECK, tmp_path / "long", "deck")
    assert "analysis" in long.lower() or "tran" in long.lower()
    assert 0 < short_cpu < long_cpu


def test_run_timed_failed_deck_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "_spiceinit", lambda folder: None)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_timed("* broken\nr1 a\n.tran 1p 1n\n.end\n", tmp_path, "broken")
