# =============================================================================
# offset.py    Comparator offset trim over mismatch seeds
# =============================================================================

import concurrent.futures
import re
import sys
import threading
import zlib

import numpy as np

import detector
import ngspice

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SEEDS         = tuple(range(1, 21))
BITS          = 6
NO_TRIM       = 32
SMALL_ERROR   = +0.003        # calibration decision after the trim
CAL_LATENCY   = 0.15e-9       # its divider latency
COPY_ALLOW    = 0.2e-9        # window allowance for the copy's delay
INTEGRATOR_C  = 190e-15       # measure pump integrator, load of vm and vr
SOURCE_R      = 100.0
PASS_LENGTH   = 0.5e-9
TRIP_SPAN     = 25.6e-3
TRIP_PASSES   = 9
TRIP_CELL     = 2 * TRIP_SPAN / 2 ** TRIP_PASSES
AFTER_PASSES  = 6             # +-3.2 mV around the path offset
BEFORE_PASSES = 7             # +-6.4 mV around the trimmed trip less the trim
STEP_CODES    = (24, 40)      # codes that set the trim step
GUARD         = 0.5e-3        # band around the path's vm - vr kept for path runs
FLOAT_R       = 1e12          # DC path only, the probe's integrators float
PRINTED       = 1e-7          # ngspice echoes a probe's vm - vr to six digits
PARALLEL      = 2
TOP           = "xfc_"
BIAS_TOP      = "xiref_"

NODES = {"n": 4, "c": 2, "r": 2, "v": 2, "i": 2}

# The decision's latency is the divider's ck to fb delay (56 to 64 ps in the
# divider bench) plus the mean wait for the first oscillator edge after the
# restart (80 ps at 6.25 GHz). The copy in the detector stands for the first
# part only, so the second stays in the residual.

# -----------------------------------------------------------------------------
# CPU time by kind of run
# -----------------------------------------------------------------------------

CPU = {}
CPU_LOCK = threading.Lock()


def timed_run(deck, folder, name, kind):
    text, seconds = ngspice.run_timed(deck, folder, name)
    with CPU_LOCK:
        count, total = CPU.get(kind, (0, 0.0))
        CPU[kind] = (count + 1, total + seconds)
    return text


# -----------------------------------------------------------------------------
# Netlist flattening and mismatch
# -----------------------------------------------------------------------------

def subcircuits(text):
    """Pins and element lines of every subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no open subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return cells


def flatten(cells, cell, ports, prefix):
    """Elements of `cell` with hierarchical names, as (kind, key, nodes, rest) tuples."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    pins, body = cells[cell]
    if len(pins) != len(ports):
        raise ValueError(f"{cell} has {len(pins)} pins, {len(ports)} given")
    mapping = dict(zip(pins, ports))

    def node(name):
        return name if name == "0" else mapping.get(name, prefix + name)

    elements = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            if any("=" in word for word in words[1:]):
                raise ValueError(f"instance parameters of {words[0]} are not handled")
            elements += flatten(cells, words[-1], [node(name) for name in words[1:-1]],
                                f"{prefix}{words[0]}_")
        elif kind in NODES:
            count = NODES[kind]
            if len(words) < count + 2:
                raise ValueError(f"element {words[0]} in {cell} is cut short")
            elements.append((kind, prefix + words[0], [node(name) for name in words[1:count + 1]],
                             words[count + 1:]))
        else:
            raise ValueError(f"element {words[0]} in {cell} is of no known kind")
    return elements


def fins(rest):
    """nfin times nf of a device's parameter words."""
    values = {"nfin": 1.0, "nf": 1.0}
    for word in rest:
        name, _, value = word.partition("=")
        if name.lower() in values:
            values[name.lower()] = float(value)
    if min(values.values()) <= 0:
        raise ValueError(f"device parameters {' '.join(rest)} give no fins")
    return values["nfin"] * values["nf"]


def threshold_shift(seed, key, count, sigvt1):
    """A device's threshold offset, drawn from its seed and hierarchical name alone."""
    if seed is None:
        return 0.0
    generator = np.random.default_rng([int(seed), zlib.crc32(key.encode())])
    return float(generator.normal(0.0, sigvt1 / np.sqrt(count)))


def element_lines(elements, seed, sigvt1):
    """Netlist lines of flattened elements, each fin device with its delvtrand."""
    lines = []
    for kind, key, nodes, rest in elements:
        name = kind.upper() + key
        line = f"{name} {' '.join(nodes)} {' '.join(rest)}"
        if kind == "n":
            line += f" delvtrand={threshold_shift(seed, key, fins(rest), sigvt1):.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def node_name(key):
    """Flat node name of a hierarchical net such as xfc.xcmp.on."""
    parts = key.split(".")
    return "".join(part + "_" for part in parts[:-1]) + parts[-1]


FLAT_PROBES = {name: (node_name(path) if "." in path else path)
               for name, path in detector.PROBES.items()}
COPY_NODE = node_name("xfc.xdet.refc")


# -----------------------------------------------------------------------------
# Successive approximation
# -----------------------------------------------------------------------------

def next_code(code, bit, decision):
    """Keep the trial bit when the offset still reads slow (cmp_q = 0)."""
    if decision not in (0, 1):
        raise ValueError(f"trim decision {decision!r} is not a bit")
    return code if decision == 0 else code & ~(1 << bit)


def trial_codes():
    """The bits tried in order, most significant first."""
    return [BITS - 1 - step for step in range(BITS)]


def converged(code, trail):
    """False when the search ran into either end of the trim range."""
    if code == 0:
        return False
    if code == (1 << BITS) - 1:
        return False
    return bool(trail)


# -----------------------------------------------------------------------------
# Trip point of the comparator alone
# -----------------------------------------------------------------------------

def trip_window(estimate, passes):
    """Span of `passes` bisection passes near an estimate, on the grid of the full search.

    Every midpoint of a search over this span is one that the full search
    could visit, so both end in the same 0.1 mV cell.
    """
    if not np.isfinite(estimate) or int(passes) != passes or not 1 <= passes <= TRIP_PASSES:
        raise ValueError(f"no trip window of {passes} passes around {estimate!r}")
    cells = 2 ** int(passes)
    first = int(round((estimate + TRIP_SPAN) / TRIP_CELL - cells / 2))
    first = min(max(first, 0), 2 ** TRIP_PASSES - cells)
    low = -TRIP_SPAN + first * TRIP_CELL
    return low, low + cells * TRIP_CELL


def comparator_bench(corner, elements, seed, code, title, floating=False):
    # Every pass starts from zero because the operating point failed once a
    # pass had latched. A comb of 5 ps breakpoints from just before the clock
    # keeps regeneration resolved. Each breakpoint restarts the step at a
    # tenth of the spacing, so the comb leaves out the reset half of the
    # pass, where it only cost time.
    comparator = element_lines(elements, seed, corner.params["sigvt1"])
    bits = "".join(f"vt{bit}    t{bit}   0 {{vdd*{level}}}\n"
                   for bit, level in enumerate(detector.trim_levels(code)))
    stop = PASS_LENGTH
    half = PASS_LENGTH / 2
    first = int(round(half / detector.FINE_STEP)) - 5
    count = int(round(stop / detector.FINE_STEP))
    comb = " ".join(f"{k * detector.FINE_STEP:.6g} {k % 2}m" for k in range(first, count + 1))
    source = f"{FLOAT_R:g}" if floating else SOURCE_R
    start = ".ic v(vm)={vdd/2 + dv/2} v(vr)={vdd/2 - dv/2}\n" if floating else ""
    return f"""* offset bench: {title}, seed {seed}, code {code}
{ngspice.includes(corner)}
{detector.DRIVER}
.param dv=0
vsup   vdd  0 pwl(0 0 {detector.RAMP:.3g} {{vdd}})
vp     sp   0 {{vdd/2 + dv/2}}
vn     sn   0 {{vdd/2 - dv/2}}
rp     sp   vm  {source}
rn     sn   vr  {source}
cp     vm   0  {INTEGRATOR_C}
cn     vr   0  {INTEGRATOR_C}
vcks   cks  0 pulse(0 {{vdd}} {half:.6g} {detector.EDGE:.3g} {detector.EDGE:.3g} {half:.6g} {2 * PASS_LENGTH:.6g})
xdck   cks  cmp_clk vdd driver
{bits}{comparator}
{start}* Breakpoints through the decision
vcomb  comb 0 pwl(0 0 {comb})
rcomb  comb 0 1k
"""


def trip_deck(corner, elements, seed, code, low=-TRIP_SPAN, high=TRIP_SPAN, passes=TRIP_PASSES):
    # One run bisects: each pass resets, clocks the comparator once at the
    # midpoint and keeps the half that holds the turn.
    bench = comparator_bench(corner, elements, seed, code, "comparator trip point")
    stop = PASS_LENGTH
    return f"""{bench}
.control
let low = {low:.9g}
let high = {high:.9g}
let pass = 0
while pass < {passes}
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 0.2p {stop:.6g} 0 {detector.STEP:.3g} uic
  let last = length(time) - 1
  let split = v({TOP}xcmp_op)[last] - v({TOP}xcmp_on)[last]
  let ended = time[last]
  echo pass $&pass middle $&middle split $&split end $&ended
  if split > 0
    let high = middle
  else
    let low = middle
  end
  let pass = pass + 1
end
.endc
.end
"""


PASS = re.compile(r"^pass\s+(\d+)\s+middle\s+(\S+)\s+split\s+(\S+)\s+end\s+(\S+)", re.MULTILINE)


class OutsideSpan(ValueError):
    pass


def check_pass(point, split, end, vdd, stop, kind):
    """A comparator pass ran to its end and regenerated fully."""
    if end < stop * (1 - 1e-6):
        raise ValueError(f"a {kind} pass ended at {end:.4g} s")
    if abs(split) < 0.8 * vdd:
        raise ValueError(f"the comparator did not regenerate at {point * 1e3:+.3f} mV")


def bisection(text, vdd, stop=PASS_LENGTH, low=-TRIP_SPAN, high=TRIP_SPAN, count=TRIP_PASSES):
    """Trip point from the passes a trip run printed, each checked for a full decision."""
    passes = [(int(k), float(middle), float(split), float(end))
              for k, middle, split, end in PASS.findall(text)]
    if [k for k, *_ in passes] != list(range(count)):
        raise ValueError(f"the trip run printed {len(passes)} of {count} passes")
    start, finish = low, high
    for _, middle, split, end in passes:
        check_pass(middle, split, end, vdd, stop, "trip")
        if not np.isclose(middle, (low + high) / 2, rtol=0, atol=1e-9):
            raise ValueError("the trip passes do not bisect")
        if split > 0:
            high = middle
        else:
            low = middle
    if np.isclose(low, start, rtol=0, atol=1e-9) or np.isclose(high, finish, rtol=0, atol=1e-9):
        raise OutsideSpan("the trip point lies outside the bisection span")
    return (low + high) / 2


def trip_point(corner, elements, seed, code, folder, estimate=None, passes=TRIP_PASSES):
    """vm - vr at which the comparator alone turns to cmp_q = 1.

    With an estimate the search starts on a narrower span of the same grid,
    and runs again over the whole span when the turn lies at its edge.
    """
    if estimate is not None and passes < TRIP_PASSES:
        low, high = trip_window(estimate, passes)
        deck = trip_deck(corner, elements, seed, code, low, high, passes)
        text = timed_run(deck, folder, "trip_near", "trip")
        try:
            return bisection(text, corner.vdd, low=low, high=high, count=passes)
        except OutsideSpan:
            pass
    text = timed_run(trip_deck(corner, elements, seed, code), folder, "trip", "trip")
    return bisection(text, corner.vdd)


# -----------------------------------------------------------------------------
# Guarded trial decisions
# -----------------------------------------------------------------------------

# A trial decision whose code puts the comparator's own turn more than GUARD
# away from the path's vm - vr is taken from the comparator alone, clocked
# once at either edge of the band. Inside the band the path runs.
# The probe's integrators float from their start values, as they do in the
# path at the clock. Driven through 100 ohm instead, the comparator alone
# turned as far as 0.8 mV from the path's decisions at ff_hot.

def probe_deck(corner, elements, seed, code, low, high):
    bench = comparator_bench(corner, elements, seed, code, "comparator probes", floating=True)
    passes = []
    for index, point in enumerate((low, high)):
        passes.append(f"""let point = {point:.9g}
alterparam dv = $&point
reset
tran 0.2p {PASS_LENGTH:.6g} 0 {detector.STEP:.3g} uic
let last = length(time) - 1
let split = v({TOP}xcmp_op)[last] - v({TOP}xcmp_on)[last]
let ended = time[last]
echo probe {index} at $&point split $&split end $&ended
""")
    return f"{bench}\n.control\n{''.join(passes)}.endc\n.end\n"


PROBE = re.compile(r"^probe\s+(\d+)\s+at\s+(\S+)\s+split\s+(\S+)\s+end\s+(\S+)", re.MULTILINE)


def probe_passes(text, vdd, stop=PASS_LENGTH):
    """(vm - vr, decision) of both passes of a probe run, each checked for a full decision."""
    found = [(int(k), float(point), float(split), float(end))
             for k, point, split, end in PROBE.findall(text)]
    if [k for k, *_ in found] != [0, 1]:
        raise ValueError(f"the probe run printed {len(found)} of 2 passes")
    passes = []
    for _, point, split, end in found:
        check_pass(point, split, end, vdd, stop, "probe")
        passes.append((point, int(split > 0)))
    return passes


def read_probes(passes, difference, guard=GUARD):
    """Guarded decision from the probe passes, None when the turn lies inside the band.

    The passes lie one guard below and one above the path's reading.
    """
    if not guard > 0 or not np.isfinite(difference):
        raise ValueError(f"no guarded decision at {difference!r} with guard {guard!r}")
    if len(passes) != 2:
        raise ValueError(f"a guarded decision rests on 2 probe passes, not {len(passes)}")
    (low, below), (high, above) = passes
    if not np.allclose((low, high), (difference - guard, difference + guard), rtol=0, atol=PRINTED):
        raise ValueError(f"probes at {low * 1e3:+.4f} and {high * 1e3:+.4f} mV do not bound the "
                         f"band of {guard * 1e3:.3f} mV around {difference * 1e3:+.4f} mV")
    if (below, above) == (1, 0):
        raise ValueError("the comparator turns to 0 above its turn to 1")
    if below == above:
        return below
    return None


def predict_trial(corner, comparator, seed, code, difference, folder):
    """Guarded decision at a trial code, with the probe passes it rests on."""
    low, high = difference - GUARD, difference + GUARD
    text = timed_run(probe_deck(corner, comparator, seed, code, low, high), folder, "probe", "probe")
    passes = probe_passes(text, corner.vdd)
    return read_probes(passes, difference), passes


def check_trail(trail, guard=GUARD):
    """Every predicted step of a search rests on probes beyond the guard, on the side of its decision.

    A trail entry is (code, bit, difference, probes): difference is None for
    a predicted trial, probes is None for a path run that was not probed. A
    predicted trial reads against the vm - vr of the last path run before it.
    """
    reading = None
    for code, bit, difference, probes in trail:
        if bit not in (0, 1):
            raise ValueError(f"trial at code {code} has no decision")
        if difference is not None:
            reading = difference
            continue
        if probes is None:
            raise ValueError(f"trial at code {code} is neither run nor probed")
        if reading is None:
            raise ValueError(f"trial at code {code} is predicted before any path run")

        # Checked apart from read_probes, so that a fault there shows here
        if len(probes) != 2:
            raise ValueError(f"trial at code {code} rests on {len(probes)} probe passes")
        (low, below), (high, above) = probes
        if bit == 1:
            held = below == 1 and above == 1 and low <= reading - guard + PRINTED
        else:
            held = below == 0 and above == 0 and high >= reading + guard - PRINTED
        if not held:
            raise ValueError(f"trial at code {code} predicted {bit} without a comparator turn "
                             f"{guard * 1e3:.3f} mV beyond the path's reading")
    return True


# -----------------------------------------------------------------------------
# Runs of the whole compare path
# -----------------------------------------------------------------------------

COMPARE_PORTS = ("vdd 0 ref fb det_rst det_en ofs_en 0 0 0 0 det_rst cmp_clk vmid ib_m ib_r "
                 "0 0 0 vdd t0 t1 t2 t3 t4 t5 cmp_q").split()


def compare_elements(cells):
    """Flat elements of the compare path and of iref, which biases its pumps."""
    return (flatten(cells, "freq_compare", COMPARE_PORTS, TOP)
            + flatten(cells, "iref", detector.IREF_PORTS, BIAS_TOP))


def split_bias(elements):
    """iref's elements and the compare path's, apart; a deck without iref has no pump bias."""
    bias = [element for element in elements if element[1].startswith(BIAS_TOP)]
    path = [element for element in elements if not element[1].startswith(BIAS_TOP)]
    if not bias or not path:
        raise ValueError(f"the compare deck needs iref and the path, not {len(bias)} and {len(path)} elements")
    return bias, path


def compare_deck(corner, elements, seed, code, error=0.0, latency=0.0, offset_trim=True):
    """Flat compare deck with every fin device of the path and of iref drawn from the seed."""
    sigvt1 = corner.params["sigvt1"]
    bias, path = split_bias(elements)
    window_latency = COPY_ALLOW if offset_trim else latency
    deck, clock, stop = detector.case_deck(corner, error, window_latency, code=code,
                                           offset_trim=offset_trim,
                                           circuit=element_lines(path, seed, sigvt1),
                                           probes=FLAT_PROBES,
                                           bias=element_lines(bias, seed, sigvt1))
    if offset_trim:
        deck = deck.replace("wrdata case.txt", f"wrdata case.txt v(ref) v({COPY_NODE})")
    return deck, clock, stop


def compare_run(corner, elements, seed, code, folder, error=0.0, latency=0.0, offset_trim=True):
    deck, clock, stop = compare_deck(corner, elements, seed, code, error, latency, offset_trim)
    timed_run(deck, folder, "case", "path")
    wave = ngspice.table(folder / "case.txt", stop=stop)
    detector.check_bias(wave, detector.SETTLE + detector.RELEASE)
    vm, vr, bit = detector.read_case(wave, clock, corner.vdd, FLAT_PROBES)
    result = {"difference": vm - vr, "bit": bit}
    if offset_trim:
        result["copy_delay"] = copy_delay(wave, clock, corner.vdd)
    return result


def copy_delay(wave, clock, vdd):
    """Delay from the last reference rise before the clock to the copy's rise."""
    rises = ngspice.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    copies = ngspice.crossings(wave["time"], wave[f"v({COPY_NODE})"], vdd / 2, "rise")
    rises = rises[rises < clock]
    if rises.size == 0:
        raise ValueError("no reference edge before the clock")
    later = copies[copies > rises[-1]]
    if later.size == 0:
        raise ValueError("the copy of the divider path never followed the reference")
    return float(later[0] - rises[-1])


def trim_seed(corner, elements, comparator, seed, step):
    folder = corner.folder / f"seed{seed:02d}"
    code, trail, delays, reading = 0, [], [], None
    for bit in trial_codes():
        trial = code | (1 << bit)
        decided, probes = None, None
        if reading is not None:
            decided, probes = predict_trial(corner, comparator, seed, trial, reading,
                                            folder / f"probe{bit}")
        if decided is None:
            run = compare_run(corner, elements, seed, trial, folder / f"trim{bit}")
            if run["bit"] is None:
                raise ValueError(f"seed {seed}: trim decision at code {trial} undecided")
            decided, reading = run["bit"], run["difference"]
            trail.append((trial, decided, reading, probes))
            delays.append(run["copy_delay"])
        else:
            trail.append((trial, decided, None, probes))
        code = next_code(trial, bit, decided)
    check_trail(trail)

    # The trimmed trip lies near the path offset, and the untrimmed one a
    # trim step a code away from it; a search that ran out of the trim
    # range takes the whole span.
    path = float(np.mean([difference for _, _, difference, _ in trail if difference is not None]))
    ends = not converged(code, trail)
    after = trip_point(corner, comparator, seed, code, folder / "trip_after",
                       estimate=None if ends else path, passes=AFTER_PASSES)
    before = trip_point(corner, comparator, seed, NO_TRIM, folder / "trip_before",
                        estimate=after + (code - NO_TRIM) * step, passes=BEFORE_PASSES)
    decision = compare_run(corner, elements, seed, code, folder / "decision",
                           error=SMALL_ERROR, latency=CAL_LATENCY, offset_trim=False)
    return {"seed": seed, "before": before, "path": path, "code": code, "trail": trail,
            "converged": converged(code, trail), "after": after,
            "decision": decision, "copy_delay": float(np.mean(delays)),
            "predicted": sum(difference is None for _, _, difference, _ in trail)}


def trim_reach(step, total):
    """Half-range of the trim in sigmas of the whole path's offset, less its mean on the nearer side."""
    total = np.asarray(total, float)
    if total.size < 2 or not np.all(np.isfinite(total)) or not step > 0:
        raise ValueError("trim reach needs a positive step and two offsets or more")
    return float((32 * step - abs(total.mean())) / total.std(ddof=1))


def residual(difference, trip, gain, error=SMALL_ERROR):
    """Period error at which the trimmed decision turns, in units of the period.

    difference is vm - vr read at `error`; gain is the fall of vm - vr per unit error.
    """
    if not gain > 0:
        raise ValueError(f"detector gain {gain!r} must be positive")
    return error + (difference - trip) / gain


def three_sigma(values):
    """Magnitude of the mean plus three standard deviations."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("three sigma needs two finite values or more")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def trim_step(corner, comparator, folder):
    """Trim step in V of vm - vr, from the nominal comparator at two codes."""
    low, high = STEP_CODES
    trip_low = trip_point(corner, comparator, None, low, folder / f"step{low}")
    trip_high = trip_point(corner, comparator, None, high, folder / f"step{high}")
    step = (trip_low - trip_high) / (high - low)
    if step <= 0:
        raise ValueError(f"a higher trim code does not lower the trip point ({step:.3g} V)")
    return step


def nominal_path(corner, elements, folder):
    """Nominal devices: detector gain at the decision's latency and the latency left untrimmed.

    The gain is the fall of vm - vr per unit error. The latency term is the
    period error at which the nominal calibration decision turns, less the
    one at which the trim comparison turns.
    """
    readings = []
    for sign in (+1, -1):
        run = compare_run(corner, elements, None, NO_TRIM, folder / f"gain{sign:+d}",
                          error=sign * 0.01, latency=CAL_LATENCY, offset_trim=False)
        readings.append(run["difference"])
    trim = compare_run(corner, elements, None, NO_TRIM, folder / "trim")
    gain = (readings[1] - readings[0]) / 0.02
    if not gain > 0:
        raise ValueError(f"vm - vr does not fall with the period error (gain {gain:.3g} V)")
    calibration_turn = (readings[0] + readings[1]) / 2 / gain
    return gain, calibration_turn - trim["difference"] / gain


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def measure(corner):
    """Offset before trim, residual after it and the detector gain; raises SimulationError."""
    try:
        cells = subcircuits(corner.netlist.read_text())
        source = detector.iref_source(corner)
        if source != corner.netlist:
            cells |= subcircuits(source.read_text())
        elements = compare_elements(cells)
        comparator = flatten(cells, "comparator", "vdd 0 vm vr cmp_clk t0 t1 t2 t3 t4 t5 cmp_q".split(),
                             TOP + "xcmp_")

        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            step_job = pool.submit(trim_step, corner, comparator, corner.folder / "nominal")
            path_job = pool.submit(nominal_path, corner, elements, corner.folder / "nominal")
            jobs = []
            try:
                step = step_job.result()
                jobs = [pool.submit(trim_seed, corner, elements, comparator, seed, step) for seed in SEEDS]
                gain, latency_term = path_job.result()
                seeds = [job.result() for job in jobs]
            except BaseException:
                for job in jobs:
                    job.cancel()
                raise

        residuals = [residual(seed["decision"]["difference"], seed["after"], gain) for seed in seeds]
        trimmed = [residual(seed["path"], seed["after"], gain, error=0.0) for seed in seeds]
        wrong = sum((seed["decision"]["bit"] != 0) for seed in seeds)
        disagreements = sum(seed["decision"]["bit"] != int(seed["decision"]["difference"] > seed["after"])
                            for seed in seeds)
        before = np.array([seed["before"] for seed in seeds])
        total = np.array([seed["path"] for seed in seeds]) - before
        figures = {
            "offset_sigma_mv":           float(np.std(before, ddof=1)) * 1e3,
            "offset_mean_mv":            float(np.mean(before)) * 1e3,
            "path_offset_sigma_mv":      float(np.std([seed["path"] for seed in seeds], ddof=1)) * 1e3,
            "total_offset_sigma_mv":     float(np.std(total, ddof=1)) * 1e3,
            "total_offset_mean_mv":      float(np.mean(total)) * 1e3,
            "trim_step_mv":              step * 1e3,
            "trim_range_sigma":          trim_reach(step, total),
            "gain_mv_per_pct":           gain * 1e3 / 100,
            "trim_step_pct":             step / gain * 100,
            "residual_mean_pct":         float(np.mean(residuals)) * 100,
            "residual_3sigma_pct":       three_sigma(residuals) * 100,
            "residual_worst_pct":        float(np.max(np.abs(residuals))) * 100,
            "latency_term_pct":          latency_term * 100,
            "trim_residual_3sigma_pct":  three_sigma(trimmed) * 100,
            "trip_disagreements":        disagreements,
            "decision_errors":           wrong,
            "trim_failures":             sum(not seed["converged"] for seed in seeds),
            "copy_delay_ns":             float(np.mean([seed["copy_delay"] for seed in seeds])) * 1e9,
            "seeds":                     len(seeds),
            "trials_predicted":          sum(seed["predicted"] for seed in seeds),
            "trials_simulated":          sum(len(seed["trail"]) - seed["predicted"] for seed in seeds),
        }
    except ValueError as failure:
        raise ngspice.SimulationError(str(failure)) from None
    figures["per_seed"] = [dict(seed, residual=value) for seed, value in zip(seeds, residuals)]
    return figures


def main():
    corner = ngspice.corner()
    print(f"# iref from {detector.iref_source(corner)}", file=sys.stderr)
    figures = measure(corner)
    for seed in figures["per_seed"]:
        trail = " ".join(f"{code}:{bit}" for code, bit, *_ in seed["trail"])
        guessed = " ".join(str(code) for code, _, difference, _ in seed["trail"] if difference is None)
        print(f"# seed {seed['seed']:2d}: comparator {seed['before'] * 1e3:+.2f} mV, "
              f"path {seed['path'] * 1e3:+.2f} mV, trim {trail} -> "
              f"code {seed['code']}, trip {seed['after'] * 1e3:+.2f} mV, decision at "
              f"{SMALL_ERROR * 100:+.1f} %: vm-vr {seed['decision']['difference'] * 1e3:+.2f} mV "
              f"bit {seed['decision']['bit']}, residual {seed['residual'] * 100:+.3f} %, "
              f"predicted {guessed or 'none'}",
              file=sys.stderr)
    for kind, (count, seconds) in sorted(CPU.items()):
        print(f"# cpu {kind}: {count} runs, {seconds:.1f} s", file=sys.stderr)
    print(f"# cpu bench: {sum(seconds for _, seconds in CPU.values()) / 60:.2f} min", file=sys.stderr)
    ngspice.report({name: value for name, value in figures.items() if name != "per_seed"})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"offset: {failure}", file=sys.stderr)
        sys.exit(1)
