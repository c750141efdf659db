# =============================================================================
# tworun.py    Loop at N = 24 in two runs: settling and ten cycles
# =============================================================================

import concurrent.futures
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import divider
import lockmeasure
import ngspice
import osc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loopgain  # noqa: E402
import parameters  # noqa: E402
import sequence  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural" / "ring_divider.sp"
PLANT       = str(ROOT / "model" / "plant_{corner}.json")
CORE        = ROOT / "circuits" / "pll_core.sp"
LOGIC_ROOT  = ROOT          # tb/loop_close.sv and rtl/*.sv

# The settling run is closed by the logic itself under d_cosim: the RTL with
# the calibrated codes loaded, from its parked wait to the closing step.
LOGIC_CLOSING = True

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

N_DIV        = 24
P_COUNT      = 5
S_COUNT      = 4
T_REF        = 3.2e-9
F_OUT        = N_DIV / T_REF
REF_EDGE     = 10e-12
CLOCK_TO_OUT = 40e-12       # logic output after its reference edge
FIT_SPAN     = 0.08         # vctrl either side of the target in the ring fit, share of vdd
FIT_POINTS   = 5
DAC_SPAN     = 0.2          # preset DAC span below vmid, share of vdd
DAC_SPAN_UP  = 0.3          # and above it, to 0.8 vdd
DAC_CODES    = 64
VCTRL_WINDOW = (0.2, 0.8)   # middle 60 % of the control range, share of vdd

# Settling run
T_SETTLE_RUN = 600e-9       # window after the PFD release; the settle limit less about 330 ns of search and preset, with margin
SETTLE_STEP  = 20e-12
SETTLE_PS    = 1.0
HOLD_CYCLES  = 10
PPM_LIMIT    = 10.0

# Start-up before the divider release. From zero, parked or not, the pump's
# replica node settles in 15, 18 and 15 ns and its dump node in 20, 27 and
# 13 ns at tt, ss_cold and ff_hot.
T_PUMP_START   = {"tt": 25e-9, "ss_cold": 30e-9, "ff_hot": 20e-9}
T_PARKED_START = {"tt": 35e-9, "ss_cold": 45e-9, "ff_hot": 30e-9}

# Ten-cycle run
CYCLES       = 10
SETTLED_SPAN = 4e-3         # vctrl either side of the fitted lock point in the settled oscillator runs
SETTLED_FROM = 10e-9        # regulator settled under the ring's load
SETTLED_STOP = 30e-9
SETTLED_EDGES = 20
PHASE_TARGET = 100e-12      # feedback lag aimed at; the restart adds up to half an output period either way
CYCLE_STEP   = 4e-12        # 5 ps stopped on the reference path at ff_hot (timestep too small)
FIRST_STEP   = 0.02e-12     # 0.1 and 0.05 ps stopped at 4 to 5 ps on the reference input (timestep too small)

# Core instances that the behavioural block replaces in the settling run
REPLACED     = ("xring", "xlr", "xpre", "xsw")

# Printed names of the runs behind each group of figures
RUN_NAMES = {
    "codes":  "calibration codes: the model's sequence on the corner's plant table",
    "fit":    "behavioural fit: oscillator and divider benches at the corner, transistors",
    "settle": "settling run: phase-domain ring, level restore and dividers, other blocks transistors",
    "cycles": "ten-cycle run: whole pll_core on transistors, started in lock",
    "model":  "agreement: settling run against the linear model of the plant table with the fitted Kvco, from the run's own closing offset",
    "both":   "lock: settling run settled and ten-cycle run counted and corrected right",
}


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# -----------------------------------------------------------------------------
# Calibration codes
# -----------------------------------------------------------------------------

def calibration_from_model(corner, plant=None):
    """Band, RC code and fine preset that the model's calibration finds at the corner.

    The model runs the logic's own sequence on the corner's plant table, with
    no offset residual because the schematic carries no mismatch."""
    plant = PLANT.format(corner=corner.name) if plant is None else plant
    try:
        params = parameters.load(plant)
    except (OSError, ValueError) as error:
        raise lockmeasure.MeasureError(f"plant table: {error}") from None
    if abs(params["vdd"] - corner.vdd) > 1e-6:
        raise lockmeasure.MeasureError(f"plant table {plant} is at {params['vdd']} V, the corner at {corner.vdd} V")
    result, _ = sequence.calibrate(params, N_DIV, residual=0.0)
    if result.cal_fail:
        raise lockmeasure.MeasureError(f"the model's calibration fails at N = {N_DIV}")
    low, high = VCTRL_WINDOW[0] * corner.vdd, VCTRL_WINDOW[1] * corner.vdd
    if not low <= result.vctrl <= high:
        raise lockmeasure.MeasureError(f"the model locks at vctrl {result.vctrl:.4f} V, outside {low:.3f} to {high:.3f} V")
    return {"band": result.band, "rc": result.rc, "fine": result.fine, "dir": result.direction,
            "vctrl": float(result.vctrl), "params": params,
            "source": f"the model's calibration on {Path(plant).name}"}


def interpolate(grid, freq, target):
    """vctrl and slope (GHz/V) where a rising tuning curve meets the target."""
    grid, freq = np.asarray(grid, float), np.asarray(freq, float)
    if grid.size < 2 or freq.shape != grid.shape or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise lockmeasure.MeasureError("tuning curve must rise over two points or more")
    if not freq[0] <= target <= freq[-1]:
        raise lockmeasure.MeasureError(f"band spans {freq[0]:.3f} to {freq[-1]:.3f} GHz, not {target:.3f}")
    index = min(max(np.searchsorted(freq, target), 1), grid.size - 1)
    slope = (freq[index] - freq[index - 1]) / (grid[index] - grid[index - 1])
    return float(grid[index - 1] + (target - freq[index - 1]) / slope), float(slope)


# -----------------------------------------------------------------------------
# Fits of the behavioural blocks
# -----------------------------------------------------------------------------

def edge_slope(rise_time, frequency):
    """Slope factor A of v = vdd/2 (1 + tanh(A sin(2 pi f t))) for a 20-80 % rise time."""
    if not 0 < rise_time * frequency < 0.5:
        raise lockmeasure.MeasureError(f"rise time {rise_time:.3g} s does not fit a {frequency:.4g} Hz clock")
    return float(np.arctanh(0.6) / np.sin(np.pi * frequency * rise_time))


def rise_time(time, value, supply, start=0.0):
    """Mean 20-80 % rise time of the rising edges after start."""
    low = ngspice.crossings(time, value, 0.2 * supply)
    high = ngspice.crossings(time, value, 0.8 * supply)
    low, high = low[low >= start], high[high >= start]
    times = []
    for edge in low:
        after = high[high > edge]
        if after.size:
            times.append(after[0] - edge)
    if len(times) < 2:
        raise lockmeasure.MeasureError("fewer than two rising edges to time")
    return float(np.median(times))


def fit_quadratic(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.shape != y.shape or not np.all(np.isfinite(y)) or np.ptp(x) <= 0:
        raise lockmeasure.MeasureError("a quadratic fit needs three finite points or more")
    centre = float(np.mean(x))
    c2, c1, c0 = np.polyfit(x - centre, y, 2)
    return centre, float(c0), float(c1), float(c2)


def settled_frequency(time, clock, supply, start=SETTLED_FROM):
    """Mean frequency (Hz) of the rising clock edges after start."""
    rises = ngspice.crossings(time, clock, supply / 2)
    rises = rises[rises >= start]
    if rises.size < SETTLED_EDGES:
        raise lockmeasure.MeasureError(f"{rises.size} rising edges after {start * 1e9:g} ns, {SETTLED_EDGES} needed")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def settled_lock(corner, band, vctrl):
    """vctrl at which the oscillator bench, with its regulator settled, runs at F_OUT.

    The oscillator bench reads its tuning 1.5 to 4.5 ns after the ring
    starts, while the regulator is still falling towards its level under the
    ring's load, so its lock point is slow once settled."""
    points = [vctrl - SETTLED_SPAN, vctrl + SETTLED_SPAN]
    runs = [(band, point, SETTLED_STOP, f"settled_{index}.txt") for index, point in enumerate(points)]
    ngspice.run(osc.deck(corner, runs), corner.folder, "settled")
    freq = [settled_frequency(wave["time"], wave["v(ck)"], corner.vdd)
            for wave in (ngspice.table(corner.folder / run[3], stop=SETTLED_STOP) for run in runs)]
    slope = (freq[1] - freq[0]) / (points[1] - points[0])
    if not slope > 0:
        raise lockmeasure.MeasureError(f"settled frequency does not rise with vctrl ({freq[0]:.6g}, {freq[1]:.6g} Hz)")
    return float(points[0] + (F_OUT - freq[0]) / slope)


def fit(corner, calibration):
    """Ring frequency and current against vreg, edge shapes and divider latency."""
    vdd, band = corner.vdd, calibration["band"]
    grid = calibration["vctrl"] + np.linspace(-FIT_SPAN, FIT_SPAN, FIT_POINTS) * vdd
    grid, freq, power = osc.tuning(corner, bands=[band], grid=grid)
    vreg = np.array([power[(band, index)][0] for index in range(grid.size)])
    current = np.array([power[(band, index)][1] for index in range(grid.size)])
    hertz = freq[0] * 1e9
    vfit, f0, f1, f2 = fit_quadratic(vreg, hertz)
    _, i0, i1, i2 = fit_quadratic(vreg, current)
    vctrl, kvco = interpolate(grid, freq[0], F_OUT / 1e9)

    # Divider at the locked rate, from its own bench deck
    vreg_lock = float(np.interp(vctrl, grid, vreg))
    run = divider.run_divider(corner, N_DIV, F_OUT, 0.3, vreg_lock)
    if not run["right"]:
        raise lockmeasure.MeasureError(f"the divider miscounts N = {N_DIV} at {F_OUT / 1e9:g} GHz")
    latency = float(np.mean(run["latency"]))
    wave = ngspice.table(corner.folder / f"div_{N_DIV}_{F_OUT / 1e9:.4f}" / "wave.txt")
    fb_rise = rise_time(wave["time"], wave["v(fb)"], vdd, divider.RESET)
    return {
        "vfit": vfit, "f0": f0, "f1": f1, "f2": f2, "i0": i0, "i1": i1, "i2": i2,
        "vreg_lock": vreg_lock, "vctrl_lock": vctrl,
        "vctrl_settled": settled_lock(corner, band, vctrl),
        "kvco": kvco * 1e9, "latency": latency,
        "fb_rise": fb_rise, "fbslope": edge_slope(fb_rise, F_OUT / N_DIV),
    }


# -----------------------------------------------------------------------------
# Control logic under d_cosim
# -----------------------------------------------------------------------------

# Outputs of loop_close, most significant bit first
LOGIC_OUTPUTS = ("alarm locked s2 s1 s0 p2 p1 p0 cmp_clk int_rst ofs_en det_en det_rst div_rst "
                 "pfd_rst park cal_en dir f5 f4 f3 f2 f1 f0 r3 r2 r1 r0 b3 b2 b1 b0").split()
# Core pins that the logic drives, by the logic's name
LOGIC_PINS = {"dir": "dir", "s2": "s2", "s1": "s1", "s0": "s0", "p2": "p2", "p1": "p1", "p0": "p0",
              "cmp_clk": "cmp_clk", "int_rst": "int_rst", "det_en": "det_en", "det_rst": "det_rst",
              "div_rst": "div_rst", "pfd_rst": "pfd_rst", "park": "park", "cal_en": "cal_en",
              "f5": "f5", "f4": "f4", "f3": "f3", "f2": "f2", "f1": "f1", "f0": "f0",
              "r3": "rc3", "r2": "rc2", "r1": "rc1", "r0": "rc0", "b3": "b3", "b2": "b2", "b1": "b1", "b0": "b0"}


def logic_image(folder):
    """Compiles the logic's closing wrapper for d_cosim; None when it is not in the tree."""
    wrapper = LOGIC_ROOT / "tb" / "loop_close.sv"
    sources = sorted((LOGIC_ROOT / "rtl").glob("*.sv"))
    if not LOGIC_CLOSING or not wrapper.is_file() or not sources:
        return None
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise ngspice.SimulationError("iverilog is not installed; the closing logic cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([iverilog, "-g2012", "-o", str(folder / "loop_close"), str(wrapper),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ngspice.SimulationError("closing logic did not compile: " + done.stderr.strip()[:400])
    return "loop_close"


def logic_controls(corner, calibration, image, hold):
    """The logic's outputs through dac bridges and 1 kohm onto the core pins."""
    vdd = corner.vdd
    arguments = " ".join(f'"+{name}={value}"' for name, value in
                         (("band", calibration["band"]), ("rc", calibration["rc"]),
                          ("fine", calibration["fine"]), ("dir", calibration["dir"]),
                          ("ndiv", N_DIV), ("hold", hold)))
    outputs = " ".join(f"d_{name}" for name in LOGIC_OUTPUTS)
    driven = " ".join(f"d_{name}" for name in LOGIC_PINS)
    sources = " ".join(f"{pin}_src" for pin in LOGIC_PINS.values())
    resistors = "\n".join(f"r{pin} {pin}_src {pin} 1k" for pin in LOGIC_PINS.values())
    static = {"ofs_en": 0, "mode0": 0, "mode1": 0, "thr0": 0, "thr1": 0} | {f"t{i}": bit for i, bit in enumerate(bits(32, 6))}
    levels = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                        for name, level in static.items())
    return f"""* Closing logic under d_cosim, outputs through 1 kohm
vlow low 0 0
abridge [low cmp_q fb ref] [d_coincide d_cmp_q d_fb d_ref] bridge_in
.model bridge_in adc_bridge in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} rise_delay=1p fall_delay=1p
alogic [d_coincide d_cmp_q d_fb d_ref] [{outputs}] logic
.model logic d_cosim delay={CLOCK_TO_OUT:.3e} simulation="ivlng" sim_args=["{image}" {arguments}]
aout [{driven}] [{sources}] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
{resistors}
{levels}"""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def settling_core(text, fitted):
    """The core with its ring, level restore and dividers behavioural."""
    lines, keep = [], True
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "+":
            if keep:
                lines.append(line)
            continue
        keep = word not in REPLACED
        if keep:
            lines.append(line)
    missing = [name for name in REPLACED if not re.search(rf"^{name}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise ngspice.SimulationError("core has no instance " + " ".join(missing))
    body = "\n".join(lines)
    body = re.sub(r"^\.subckt\s+pll_core\b", ".subckt pll_settle", body, flags=re.IGNORECASE | re.MULTILINE)
    body = re.sub(r"^\.ends\s+pll_core\b", ".ends pll_settle", body, flags=re.IGNORECASE | re.MULTILINE)
    values = " ".join(f"{name}={fitted[name]:.9g}" for name in
                      ("vfit", "f0", "f1", "f2", "i0", "i1", "i2", "latency", "fbslope"))
    instance = f"xbeh vdd vss vreg div_rst ck fb ring_divider fnom={F_OUT:.9g} ndiv={N_DIV} {values}\n"
    body = re.sub(r"^\.ends pll_settle", instance + ".ends pll_settle", body, flags=re.MULTILINE)
    if "xbeh" not in body:
        raise ngspice.SimulationError("core netlist has no .ends pll_core")
    return body


def reference(corner, delay, buffered=True):
    vdd, cw = corner.vdd, corner.params["cw"]
    source = f"vrefsrc refsrc 0 pulse(0 {vdd} {delay:.6e} {REF_EDGE} {REF_EDGE} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})"
    if not buffered:
        return f"""* Reference with real edges through 200 ohm onto the ref pin
{source}
rrefin refsrc ref 200
cwref ref 0 {cw:.3e}
"""
    return f"""* Reference with real edges: 200 ohm and 10 fF, then an inverter pair
{source}
rrefin refsrc refin 200
crefin refin 0 10f
nrefp1 refb refin vdd vdd pmos_lvt nfin=4 l=20n
nrefn1 refb refin 0 0 nmos_lvt nfin=4 l=20n
nrefp2 ref refb vdd vdd pmos_lvt nfin=8 l=20n
nrefn2 ref refb 0 0 nmos_lvt nfin=8 l=20n
cwrefb refb 0 {cw:.3e}
cwref ref 0 {cw:.3e}

* The buffer starts in its low-input state: from all nodes at zero the
* output's rise kicked refin through the gate and stopped the whole-loop run
* at 4 ps (timestep too small).
.ic v(refin)=0 v(refb)={vdd} v(ref)=0
"""


def controls(corner, calibration, steps):
    """Control levels and timed steps, each through 1 kohm.

    steps: {name: (start level, [(time, level), ...])}. Ideal sources straight
    onto gates stopped the run with "timestep too small" on their branch
    currents."""
    vdd = corner.vdd
    levels = {f"b{i}": bit for i, bit in enumerate(bits(calibration["band"], 4))}
    levels |= {f"p{i}": bit for i, bit in enumerate(bits(P_COUNT, 3))}
    levels |= {f"s{i}": bit for i, bit in enumerate(bits(S_COUNT, 3))}
    levels |= {f"rc{i}": bit for i, bit in enumerate(bits(calibration["rc"], 4))}
    levels |= {f"f{i}": bit for i, bit in enumerate(bits(calibration["fine"], 6))}
    levels |= {f"t{i}": bit for i, bit in enumerate(bits(32, 6))}
    levels |= {"dir": calibration["dir"], "det_rst": 1, "det_en": 0, "ofs_en": 0, "mode0": 0, "mode1": 0,
               "thr0": 0, "thr1": 0, "int_rst": 1, "cmp_clk": 0}
    text = []
    for name, level in levels.items():
        if name not in steps:
            text.append(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k")
    for name, (start, changes) in steps.items():
        points, level = [f"0 {start * vdd}"], start
        for time, new in changes:
            points.append(f"{time:.6e} {level * vdd} {time + REF_EDGE:.6e} {new * vdd}")
            level = new
        text.append(f"v{name} {name}_src 0 pwl({' '.join(points)})\nr{name} {name}_src {name} 1k")
    return "\n".join(text)


INSTANCE = """xdut vdd vss ref clk_out b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 rc0 rc1 rc2 rc3
+ f0 f1 f2 f3 f4 f5 dir cal_en park pfd_rst div_rst det_rst det_en ofs_en mode0
+ mode1 thr0 thr1 int_rst cmp_clk t0 t1 t2 t3 t4 t5 cmp_q fb {cell}
cload clk_out 0 20f"""


def closing_times(release_edge):
    """Closing: divider released on a reference edge, PFD and pump half a period later."""
    divider_release = release_edge + CLOCK_TO_OUT
    closing = release_edge + T_REF / 2 + CLOCK_TO_OUT
    return divider_release, closing


def closing_deck(corner, fitted, calibration, record, core=None, image=None,
                 window=T_SETTLE_RUN, step=SETTLE_STEP):
    """Parked start, closed by the logic's sequence.

    With core, the settling run (the core text with its behavioural blocks);
    without, the whole transistor core. With image, the logic closes the
    loop under d_cosim; without, PWL sources play the same sequence."""
    vdd = corner.vdd
    if corner.name not in T_PARKED_START:
        raise ngspice.SimulationError(f"no parked start time for corner {corner.name}")
    ref_delay = T_REF / 2
    first = int(np.ceil((T_PARKED_START[corner.name] - ref_delay) / T_REF))
    divider_release, closing = closing_times(ref_delay + first * T_REF)
    stop = closing + window
    if image is None:
        steps = {"div_rst": (1, [(divider_release, 0)]), "pfd_rst": (1, [(closing, 0)]),
                 "park": (1, [(closing, 0)]), "cal_en": (1, [(closing, 0)])}
        drive = controls(corner, calibration, steps)
    else:
        # The wrapper loads its codes four reference edges from the start, and
        # its closing step releases the divider on the third edge after the hold
        drive = logic_controls(corner, calibration, image, max(first - 6, 1))
    span = DAC_SPAN_UP if calibration["dir"] else -DAC_SPAN
    vpre = vdd / 2 + calibration["fine"] * span * vdd / (DAC_CODES - 1)
    vreg = fitted["vreg_lock"]
    options = "method=trap"

    # The settling run leaves out the reference's inverter pair, which
    # doubled its time points at each reference edge. Decks with the
    # transistor ring keep it, at the 4 ps step with which they have run at
    # every corner.
    buffered = core is None
    saved = "v(ref) v(fb) v(xdut.vctrl) v(xdut.vreg) v(xdut.xlf.c1top) v(pfd_rst) v(div_rst)"
    if core is None:
        kind, cell, body = "whole transistor run", "pll_core", ""
        start = f".ic v(xdut.xring.n1)=0 v(xdut.xring.n2)={vreg:.4f} v(xdut.xring.n3)=0"
        saved += " v(clk_out) i(vdd)"
    else:
        kind, cell = "settling run", "pll_settle"
        body = ("* Ring, level restore and dividers in the phase domain. The restored clock\n"
                "* is held low, so the output buffer idles: spur and power come from the\n"
                "* ten-cycle run on transistors.\n"
                f'.include "{BEHAVIOURAL}"\n{core}\n')
        start = ".ic v(xdut.xbeh.dev)=0 v(xdut.xbeh.held)=0"
        options += " trtol=1 reltol=1e-4"
    text = f"""* loop {kind}, N = {N_DIV}, band {calibration["band"]}, rc {calibration["rc"]}, fine {calibration["fine"]}
{ngspice.includes(corner)}{body}
vdd vdd 0 {vdd}
vss vss 0 0

{reference(corner, ref_delay, buffered)}
{drive}

{INSTANCE.format(cell=cell)}

* Parked start: C1 and vctrl near the preset, vreg near its lock value. The
* pump, the bias and the integrators start from zero. vdd is named so that
* capacitors tied to it start with the supply across them.
.ic v(vdd)={vdd} v(xdut.vctrl)={vpre:.6f} v(xdut.xlf.c1top)={vpre:.6f}
.ic v(xdut.vreg)={vreg:.4f}
{start}

.option {options}
.save {saved}
.tran {FIRST_STEP:.3e} {stop:.6e} 0 {step:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {record} {saved}
.endc
.end
"""
    return text, closing, stop


def cycles_deck(corner, fitted, calibration, vctrl, record):
    """Whole transistor core started in lock at vctrl, divider restarted near a reference edge.

    The first feedback edge follows the release by N + 1 output periods, less
    the part of a period to the first counted edge, plus the latency. The
    release is placed so that it lands PHASE_TARGET after a reference edge."""
    vdd = corner.vdd
    if corner.name not in T_PUMP_START:
        raise ngspice.SimulationError(f"no pump start time for corner {corner.name}")
    ref_delay = T_REF / 2
    period = 1 / F_OUT
    earliest = T_PUMP_START[corner.name] + N_DIV * period
    aligned = ref_delay + np.ceil((earliest - ref_delay) / T_REF) * T_REF
    divider_release = aligned + PHASE_TARGET - fitted["latency"] - (N_DIV + 0.5) * period
    closing = aligned - T_REF / 2
    stop = aligned + (CYCLES + 0.5) * T_REF
    steps = {"div_rst": (1, [(divider_release, 0)]), "pfd_rst": (1, [(closing, 0)])}
    levels = dict(calibration, fine=0)
    text = f"""* loop ten-cycle run on transistors, N = {N_DIV}, band {calibration["band"]}, rc {calibration["rc"]}
{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vss vss 0 0

{reference(corner, ref_delay)}
{controls(corner, levels, steps)}
vcal_en cal_en_src 0 0
rcal_en cal_en_src cal_en 1k
vpark park_src 0 0
rpark park_src park 1k

{INSTANCE.format(cell="pll_core")}

* Start in lock: filter at the locked vctrl, vreg near its lock value, the
* ring one stage out of step. The pump, the bias and the integrators start
* from zero, and the pump settles before the divider release.
.ic v(vdd)={vdd} v(xdut.vctrl)={vctrl:.6f} v(xdut.xlf.c1top)={vctrl:.6f}
.ic v(xdut.vreg)={fitted["vreg_lock"]:.4f}
.ic v(xdut.xring.n1)=0 v(xdut.xring.n2)={fitted["vreg_lock"]:.4f} v(xdut.xring.n3)=0

.option method=trap
.save v(ref) v(fb) v(xdut.vctrl) v(xdut.xlf.c1top) v(clk_out) i(vdd)
.tran {FIRST_STEP:.3e} {stop:.6e} 0 {CYCLE_STEP:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {record} v(ref) v(fb) v(xdut.vctrl) v(xdut.xlf.c1top) v(clk_out) i(vdd)
.endc
.end
"""
    return text, closing, aligned, stop


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def model_loop(params, rc, kvco):
    """Linear loop of the plant table at the RC code, with the Kvco of this bench's fit."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise lockmeasure.MeasureError(f"fitted Kvco {kvco:.4g} Hz/V is not a positive gain")
    k = parameters.rc_factor(rc)
    return loopgain.Loop(icp=params["icp_unit_a"] * k, r=params["r_ohm"] * params["rscale"] / k,
                         c1=params["c1_f"] * params["cscale"], c2=params["c2_f"] * params["cscale"],
                         kvco=kvco, n=N_DIV, f_reg=params["regulator_pole_hz"], f_ref=params["f_ref"])


def agreement(times, errors, loop):
    """Largest difference from the model's response, percent of the phase step.

    The model starts from the run's phase step and from the frequency offset
    of the run's own first divided period. Returns the figure, the model's
    errors and that offset."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    offset = lockmeasure.closing_offset(times[:2], errors[:2], T_REF)
    final = errors[-HOLD_CYCLES:].mean()
    step = errors[0] - final
    if abs(step) < 1e-12:
        raise lockmeasure.MeasureError("the phase step is under 1 ps; no response to compare")
    since = times - times[0]
    model = loopgain.phase_step(loop, since, step) - offset * loopgain.phase_ramp(loop, since) + final
    return float(100 * np.max(np.abs(errors - model)) / abs(step)), model, offset


def settling_figures(wave, closing, supply):
    half = supply / 2
    ref = ngspice.crossings(wave["time"], wave["v(ref)"], half)
    fb = ngspice.crossings(wave["time"], wave["v(fb)"], half)
    ref, fb = ref[ref > closing], fb[fb > closing]
    times, errors = lockmeasure.phase_errors(ref, fb, T_REF)
    settle, final, _ = lockmeasure.settling(times, errors * 1e12, SETTLE_PS, HOLD_CYCLES)
    values = {"closing_error_ps": errors[0] * 1e12, "phase_error_ps": final,
              "settle_ns": float("nan"), "period_ppm": float("nan")}
    settled = 0
    if settle is not None:
        held = times >= settle
        ppm = lockmeasure.period_error_ppm(times[held], errors[held], T_REF)
        values |= {"settle_ns": (settle - closing) * 1e9, "period_ppm": ppm}
        settled = int(abs(ppm) < PPM_LIMIT)
    values["settled"] = settled
    after = wave["time"] >= times[-1] - HOLD_CYCLES * T_REF
    values["vctrl_final"] = float(np.mean(wave["v(xdut.vctrl)"][after]))
    values["vctrl_closing"] = float(np.interp(times[0], wave["time"], wave["v(xdut.vctrl)"]))
    return values, times, errors


def cycles_figures(wave, aligned, supply):
    half = supply / 2
    time = wave["time"]
    ref = ngspice.crossings(time, wave["v(ref)"], half)
    fb = ngspice.crossings(time, wave["v(fb)"], half)
    out = ngspice.crossings(time, wave["v(clk_out)"], half)
    fb = fb[fb > aligned - T_REF / 2]
    ref = ref[ref > aligned - T_REF / 2]
    counts = lockmeasure.periods_counted(fb, out)
    _, errors = lockmeasure.phase_errors(ref, fb, T_REF)
    c1 = wave["v(xdut.xlf.c1top)"]
    start, end = fb[0] - T_REF / 4, fb[-1]
    moved = float(np.interp(end, time, c1) - np.interp(start, time, c1))
    sign = lockmeasure.correction_sign(errors[0], moved)

    window = (out >= fb[0]) & (out <= fb[-1])
    edges = out[window]
    values = {
        "cycle_count_wrong": int(np.count_nonzero(counts != N_DIV)),
        "cycle_error_first_ps": errors[0] * 1e12,
        "cycle_error_last_ps": errors[-1] * 1e12,
        "c1_moved_mv": moved * 1e3,
        "correction_right": sign,
        "spur_dbc": lockmeasure.spur_dbc(edges, N_DIV),
    }
    span = (time >= fb[0]) & (time <= fb[-1])
    current = -np.trapezoid(wave["i(vdd)"][span], time[span]) / (time[span][-1] - time[span][0])
    values["power_mw"] = current * supply * 1e3
    return values


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def release_time(wave, supply):
    """PFD release: the first fall of pfd_rst."""
    falls = ngspice.crossings(wave["time"], wave["v(pfd_rst)"], supply / 2, "fall")
    falls = falls[falls > 1e-9]
    if falls.size == 0:
        raise ngspice.SimulationError("the PFD reset was never released")
    return float(falls[0])


def settling_run(corner, fitted, calibration):
    core = settling_core(CORE.read_text(), fitted)
    image = logic_image(corner.folder)
    if image is None:
        print("# closing from PWL sources in the logic's timing, not from the logic under d_cosim")
    text, _, stop = closing_deck(corner, fitted, calibration, "settle.txt", core, image)
    _, cpu = ngspice.run_timed(text, corner.folder, "settle")
    wave = ngspice.table(corner.folder / "settle.txt", stop=stop)
    closing = release_time(wave, corner.vdd)
    values, times, errors = settling_figures(wave, closing, corner.vdd)
    values |= {"settle_cpu_min": cpu / 60, "closed_by_logic": int(image is not None)}
    return values, wave, times, errors, closing


def cycles_run(corner, fitted, calibration, vctrl):
    text, closing, aligned, stop = cycles_deck(corner, fitted, calibration, vctrl, "cycles.txt")
    _, cpu = ngspice.run_timed(text, corner.folder, "cycles")
    wave = ngspice.table(corner.folder / "cycles.txt", stop=stop)
    values = cycles_figures(wave, aligned, corner.vdd)
    values["cycles_cpu_min"] = cpu / 60
    return values


def model_agreement(fitted, calibration, values, times, errors):
    """Agreement with the corner's model; adds the run's closing frequency offset to values."""
    loop = model_loop(calibration["params"], calibration["rc"], fitted["kvco"])
    agree, model, offset = agreement(times, errors, loop)
    values["closing_offset_ppm"] = offset * 1e6
    return agree, model


def run(corner, fitted, calibration):
    """Figures of the loop at the corner, grouped by the run that made them."""
    # The two runs share nothing, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, fitted, calibration)
        cycling = pool.submit(cycles_run, corner, fitted, calibration, fitted["vctrl_settled"])
        settle, wave, times, errors, closing = settling.result()
        cycles = cycling.result()
    agree, model = model_agreement(fitted, calibration, settle, times, errors)
    plot(corner.folder / "lock.png", wave, times, errors, model, closing)
    locked = int(settle["settled"] == 1 and cycles["cycle_count_wrong"] == 0 and cycles["correction_right"] == 1)
    return {
        RUN_NAMES["settle"]: settle,
        RUN_NAMES["cycles"]: cycles,
        RUN_NAMES["model"]: {"agree_pct": agree},
        RUN_NAMES["both"]: {"locked": locked},
    }


def plot(path, wave, times, errors, model, start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((times - start) * 1e9, errors * 1e12, ".-", markersize=3, label="settling run")
    top.plot((times - start) * 1e9, model * 1e12, "--", label="linear model")
    top.set_ylabel("phase error (ps)")
    top.legend()
    top.grid(True)
    bottom.plot((wave["time"] - start) * 1e9, wave["v(xdut.vctrl)"] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from PFD release (ns)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def report(groups):
    """Prints each group under the name of its run; a figure without a value is listed, never printed."""
    missing = []
    for name, figures in groups.items():
        print(f"# {name}")
        shown = {key: value for key, value in figures.items() if np.isfinite(value)}
        ngspice.report(shown)
        missing += sorted(set(figures) - set(shown))
    if missing:
        print("not measured: " + " ".join(missing) + " (the settling run did not settle)")


def main():
    corner = ngspice.corner()
    before = cpu_seconds()
    calibration = calibration_from_model(corner)
    fitted = fit(corner, calibration)
    codes = {key: calibration[key] for key in ("band", "rc", "fine", "dir")}
    print(f"# codes from {calibration['source']}: " + ", ".join(f"{key} {value}" for key, value in codes.items()))
    groups = {
        RUN_NAMES["codes"]: {**codes, "model_vctrl_v": calibration["vctrl"]},
        RUN_NAMES["fit"]: {"kvco_ghz_per_v": fitted["kvco"] / 1e9, "vctrl_lock_v": fitted["vctrl_lock"],
                           "vctrl_settled_v": fitted["vctrl_settled"],
                           "vreg_lock_v": fitted["vreg_lock"], "latency_ps": fitted["latency"] * 1e12,
                           "fit_cpu_min": (cpu_seconds() - before) / 60},
    }
    groups |= run(corner, fitted, calibration)
    report(groups)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lockmeasure.MeasureError, osc.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
