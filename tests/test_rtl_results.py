# =============================================================================
# test_rtl_results.py    cocotb result files read by the logic bench
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="cold_start_n16" classname="test_logic"/>
<testcase name="end_band_0" classname="test_logic"><failure message="band 3"/></testcase>
<testcase name="reference_stops" classname="test_logic"><error message="crash"/></testcase>
<testcase name="ndiv_refused" classname="test_logic"/>
</testsuite></testsuites>
"""


def test_counts_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    tests, failed, names = run.read_results(path)
    assert (tests, failed) == (4, 2)
    assert names == ["end_band_0", "reference_stops"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run.read_results(tmp_path / "absent.xml")


def test_empty_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite name='all'/></testsuites>")
    with pytest.raises(RuntimeError):
        run.read_results(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(Exception):
        run.read_results(path)


def test_missing_plant_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "MODEL", tmp_path)
    with pytest.raises(FileNotFoundError):
        run.plant_file("tt")


def test_named_cases_must_all_run(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "runner", lambda folder: None)
    monkeypatch.setattr(run, "run_module", lambda *args, **kwargs: (1, 1, ["cold_start_n16"]))
    assert run.cases(tmp_path, "tt", ["cold_start_n16"]) == 1
    with pytest.raises(RuntimeError):
        run.cases(tmp_path, "tt", ["cold_start_n16", "no_such_case"])
