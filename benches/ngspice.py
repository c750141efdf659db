# =============================================================================
# ngspice.py    Corner, batch runs and waveform reading for benches
# =============================================================================

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT_OSDI = "asap7/models/osdi/bsimcmg.osdi"

# Lines of an ngspice log that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such (vector|command)|undefined parameter|unable to open|cannot open|"
    r"too (few|many) parameters|is not a valid .* line|unknown (subckt|model)|"
    r"could not find|measure .* failed|doAnalyses: .*|ic on non-existent node",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    header: Path
    netlist: Path
    folder: Path


# -----------------------------------------------------------------------------
# Corner from the sign-off environment
# -----------------------------------------------------------------------------

def corner(environ=None):
    environ = os.environ if environ is None else environ
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise SimulationError("corner not given: " + " ".join(missing))
    params = {}
    for name in ("RSCALE", "CSCALE", "CW", "SIGVT1"):
        text = environ.get("SIGNOFF_" + name)
        if text is None:
            raise SimulationError(f"corner parameter SIGNOFF_{name} not given")
        params[name.lower()] = float(text)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {environ[name]}")
    return Corner(
        name=environ["SIGNOFF_CORNER"],
        process=environ["SIGNOFF_PROCESS"],
        vdd=float(environ["SIGNOFF_VDD"]),
        temp=float(environ["SIGNOFF_TEMP"]),
        params=params,
        header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        folder=Path(environ["SIGNOFF_DIR"]),
    )


def includes(corner):
    return f'.include "{corner.header}"\n.include "{corner.netlist}"\n'


# -----------------------------------------------------------------------------
# Batch run
# -----------------------------------------------------------------------------

def _spiceinit(folder):
    # Outside sign-off the start-up file is written beside the deck.
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {root}/{KIT_OSDI}\n")


def run(deck, folder, name):
    return run_timed(deck, folder, name)[0]


def run_timed(deck, folder, name):
    """Log text and CPU seconds of this ngspice process alone.

    ngspice's own analysis time is elapsed time, which other runs on the
    machine stretch, so the process's resource usage is read at its exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += output
    check(text, f"{folder}/{name}", process.returncode)
    return text, usage.ru_utime + usage.ru_stime


def check(text, where, returncode=0):
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exit code {returncode}")
    found = FAILURE.search(text)
    if found:
        raise SimulationError(f"{where}: {found.group(0).strip()}")
    if "Doing analysis" not in text and "No. of Data Rows" not in text:
        raise SimulationError(f"{where}: no analysis ran")


def measures(text):
    values = {}
    for name, number in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", text, re.MULTILINE):
        values[name.lower()] = float(number)
    return values


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def table(path, stop=None):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then columns
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if stop is not None:
        end = data[-1, 0]
        if end < stop * (1 - 1e-6):
            raise SimulationError(f"{path}: run ended at {end:.4g} s, before {stop:.4g} s")
    return columns


def crossings(t, v, level, edge="rise"):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value arrays must match and hold two points or more")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}")
