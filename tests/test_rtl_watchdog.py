# =============================================================================
# test_rtl_watchdog.py    Reference watchdog across feedback period ratios
# =============================================================================

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
DRIVE = ROOT / "tests" / "cases" / "watchdog_drive.sv"

# Feedback-to-reference period ratios, beyond the plant's reach at both ends
RATIOS = (0.15, 0.2, 0.25, 0.5, 0.75, 1.0, 1.5, 1.9, 2.0, 2.1, 3.0, 4.0, 5.5, 7.5)
PHASES = (0.0, 0.25, 0.5)
CYCLES = 2000
JITTER = 20.0                 # ps, uniform
FIELDS = ("lost_rises", "lost_fb", "stop_fb", "ref_edges", "fb_edges", "unknown")


def compile_drive(folder, watchdog):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    image = folder / "watchdog_drive"
    result = subprocess.run([iverilog, "-g2012", "-o", str(image), str(DRIVE), str(watchdog)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return image


def parse(text):
    """Counts of the drive's summary line; a missing or short line fails."""
    for line in text.splitlines():
        if line.startswith("lost_rises"):
            values = dict(re.findall(r"(\w+) (-?\d+)", line))
            missing = [name for name in FIELDS if name not in values]
            if missing:
                raise ValueError(f"summary line lacks {', '.join(missing)}: {line}")
            return {name: int(values[name]) for name in FIELDS}
    raise ValueError("no summary line in the drive's output")


def simulate(image, **plusargs):
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run([shutil.which("vvp"), "-n", str(image), *arguments],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    return compile_drive(tmp_path_factory.mktemp("watchdog"), ROOT / "rtl" / "ref_watchdog.sv")


@pytest.fixture(scope="module")
def rising_toggle(tmp_path_factory):
    """A copy that samples a toggle made on the rising reference edge."""
    folder = tmp_path_factory.mktemp("toggle")
    text = (ROOT / "rtl" / "ref_watchdog.sv").read_text()
    edge = "always_ff @(negedge ref_clk or negedge ref_rst_n)"
    count = "ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);"
    assert edge in text and count in text
    text = text.replace(edge, edge.replace("negedge ref_clk", "posedge ref_clk"))
    text = text.replace(count, "ref_gray  <= {2'b00, !ref_gray[0]};")
    (folder / "ref_watchdog.sv").write_text(text)
    return compile_drive(folder, folder / "ref_watchdog.sv")


# -----------------------------------------------------------------------------
# Running reference
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", PHASES)
@pytest.mark.parametrize("ratio", RATIOS)
def test_running_reference_is_never_lost(design, ratio, phase):
    counts = simulate(design, ratio=ratio, phase=phase, jitter=JITTER, seed=3, cycles=CYCLES)
    assert counts["unknown"] == 0
    assert counts["ref_edges"] == CYCLES
    assert abs(counts["fb_edges"] - (CYCLES - phase) / ratio) <= 2
    assert counts["lost_rises"] == 0


def test_ratios_cover_the_plant():
    """Every band of every plant table at both ends of vctrl, N = 16 to 24."""
    ratios = []
    for path in sorted((ROOT / "model").glob("plant_*.json")):
        params = json.loads(path.read_text())
        frequencies = [value for band in params["tuning_hz"] for value in band]
        ratios += [16 * params["f_ref"] / max(frequencies), 24 * params["f_ref"] / min(frequencies)]
    assert len(ratios) == 6
    assert min(RATIOS) < min(ratios) and max(ratios) < max(RATIOS)


# -----------------------------------------------------------------------------
# Stopped reference
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", (0.5, 1.0, 2.0, 5.5))
def test_stopped_reference_is_flagged(design, ratio):
    # Two synchroniser flops, then eight quiet feedback cycles
    counts = simulate(design, ratio=ratio, jitter=JITTER, seed=3, cycles=800, stop=500)
    assert counts["lost_rises"] == 1
    assert 9 <= counts["lost_fb"] - counts["stop_fb"] <= 12


def test_open_loop_is_never_flagged(design):
    counts = simulate(design, ratio=1.0, cycles=800, stop=500, arm=0)
    assert counts["unknown"] == 0
    assert counts["lost_rises"] == 0


# -----------------------------------------------------------------------------
# The sweep against a toggle on the rising edge
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(1, 5))
def test_toggle_at_the_feedback_edge_is_caught(rising_toggle, seed):
    counts = simulate(rising_toggle, ratio=1.0, jitter=JITTER, seed=seed, cycles=CYCLES)
    assert counts["lost_rises"] > 0


def test_toggle_at_half_rate_is_caught(rising_toggle):
    counts = simulate(rising_toggle, ratio=2.0, phase=0.25, cycles=CYCLES)
    assert counts["lost_rises"] > 0


# -----------------------------------------------------------------------------
# Summary reader
# -----------------------------------------------------------------------------

def test_parse_reads_the_summary():
    text = "noise\nlost_rises 1 lost_fb 510 stop_fb 500 ref_edges 500 fb_edges 1999 unknown 0\n"
    assert parse(text) == {"lost_rises": 1, "lost_fb": 510, "stop_fb": 500, "ref_edges": 500,
                           "fb_edges": 1999, "unknown": 0}


@pytest.mark.parametrize("text", ["", "lost_rises 0 lost_fb -1\n", "lost_rises x lost_fb -1 stop_fb"])
def test_parse_fails_on_a_bad_summary(text):
    with pytest.raises(ValueError):
        parse(text)
