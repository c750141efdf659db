# =============================================================================
# test_rtl_reset.py    Icarus reset test of the control logic
# =============================================================================

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402


def unknowns(tmp_path, rtl):
    # The runner exits on a failed cocotb test when it sees pytest; the count
    # is what is judged here.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    folder = tmp_path / "reset"
    folder.mkdir()
    return run.reset_unknowns(run.runner(folder, rtl), folder)


def test_design_leaves_no_unknown_output(tmp_path):
    assert unknowns(tmp_path, ROOT / "rtl") == []


def test_flop_without_reset_is_counted(tmp_path):
    # The band register loses its reset value in a copy of the sources
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    search = rtl / "band_search.sv"
    text = search.read_text()
    assert "            band         <= 4'd8;\n" in text
    search.write_text(text.replace("            band         <= 4'd8;\n", ""))
    assert unknowns(tmp_path, rtl) == ["band"]
