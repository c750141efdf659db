# =============================================================================
# test_rtl_loop_close.py    d_cosim wrapper for the mixed loop run
# =============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402

PERIOD = 3.2e-9
WINDOW = 64 * PERIOD


def compile_wrapper(tmp_path, extra=()):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    sources = [str(path) for path in (*extra, ROOT / "tb" / "loop_close.sv", *run.sources())]
    result = subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "loop_close"), *sources],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr == "", result.stderr
    return tmp_path / "loop_close"


def measures(text):
    values = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", text, re.M))
    return {name: float(value) for name, value in values.items()}


def test_wrapper_compiles_alone(tmp_path):
    compile_wrapper(tmp_path)


def test_closing_and_lock_in_icarus(tmp_path):
    image = compile_wrapper(tmp_path, [CASES / "loop_close_drive.sv"])
    result = subprocess.run([shutil.which("vvp"), "-n", str(image)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    codes = dict(re.findall(r"(\w+) (\d+)", result.stdout.splitlines()[1]))
    assert codes == {"band": "5", "rc": "8", "fine": "17", "dir": "0", "p": "4", "s": "4",
                     "cal_en": "0", "park": "0", "alarm": "0"}
    times = {name: int(value) * 1e-12 for name, value in
             re.findall(r"(\w+) (\d+)", result.stdout.splitlines()[2])}
    assert times["pfd_fall"] - times["div_fall"] == pytest.approx(PERIOD / 2, abs=1e-12)
    assert 0 < times["lock_rise"] - times["pfd_fall"] < 5 * WINDOW


def test_closing_and_lock_under_d_cosim(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    compile_wrapper(tmp_path)
    result = subprocess.run([ngspice, "-b", str(CASES / "loop_close_cosim.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = measures(result.stdout)
    for name in ("div_release", "pfd_release", "unpark", "loop_closed", "lock_time"):
        assert name in values, f"{name} not measured"
    assert values["pfd_release"] - values["div_release"] == pytest.approx(PERIOD / 2, abs=5e-12)
    assert values["unpark"] == pytest.approx(values["pfd_release"], abs=5e-12)
    assert values["loop_closed"] == pytest.approx(values["pfd_release"], abs=5e-12)
    assert 0 < values["lock_time"] - values["pfd_release"] < 5 * WINDOW

    # band 5, fine 17, N = 20 (P = 4, S = 4) as loaded
    for name in ("band_2", "band_0", "fine_4", "fine_0", "s_2", "p_2"):
        assert values[name] == pytest.approx(1.0), name


def test_measures_reader():
    text = "div_release         =  5.540850e-08\nlock_time = 8.7e-07\nnoise line\n"
    assert measures(text) == {"div_release": 5.54085e-08, "lock_time": 8.7e-07}
