# =============================================================================
# test_rtl_synth.py    Yosys synthesis of the control logic
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402

LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"


def synthesise(tmp_path, sources):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    script = tmp_path / "synth.ys"
    script.write_text(
        "read_slang " + " ".join(str(path) for path in sources) + " --top pll_ctrl\n"
        "synth -top pll_ctrl\n"
        "check -assert\n"
        f"select -assert-none {LATCH_CELLS}\n"
        "stat\n")
    return subprocess.run([yosys, "-q", "-l", str(tmp_path / "synth.log"), str(script)],
                          capture_output=True, text=True, timeout=300)


def test_synthesises_without_latches(tmp_path):
    result = synthesise(tmp_path, run.sources())
    log = (tmp_path / "synth.log").read_text()
    assert result.returncode == 0, result.stderr + log[-2000:]
    assert "Latch inferred" not in log
    assert "$_DFF" in log


def write_top(tmp_path, body):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text("module pll_ctrl (input logic enable, input logic d, output logic q);\n"
                    f"    {body}\n"
                    "endmodule\n")
    return path


def test_latch_cell_fails(tmp_path):
    result = synthesise(tmp_path, [write_top(tmp_path, "always_latch if (enable) q = d;")])
    assert result.returncode != 0
    assert "DLATCH" in (tmp_path / "synth.log").read_text()


def test_incomplete_combinational_assignment_fails(tmp_path):
    # read_slang turns this into a loop through q rather than a latch cell
    result = synthesise(tmp_path, [write_top(tmp_path, "always_comb if (enable) q = d;")])
    assert result.returncode != 0


def test_flop_passes(tmp_path):
    result = synthesise(tmp_path, [write_top(tmp_path, "always_ff @(posedge enable) q <= d;")])
    assert result.returncode == 0, result.stderr


def test_syntax_error_fails(tmp_path):
    broken = tmp_path / "pll_ctrl.sv"
    broken.write_text("module pll_ctrl (input logic a output logic b);\nendmodule\n")
    result = synthesise(tmp_path, [broken])
    assert result.returncode != 0
