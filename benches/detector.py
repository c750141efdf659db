# =============================================================================
# detector.py    Calibration sign over period error and latency
# =============================================================================

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

import ngspice

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

PERIOD    = 3.2e-9
ERRORS    = (+0.01, -0.01, +0.02, -0.02, +0.10, -0.10, +0.30, -0.30, +0.45, -0.45)
EXTREMES  = (+1.50, -0.50, -0.70)
LATENCIES = (0.05e-9, 0.6e-9)
SETTLE    = 15e-9       # iref starts in 12 ns at ss_cold
RELEASE   = 50e-12
EDGE      = 15e-12
TAIL      = 0.2e-9
DECISION  = 0.2e-9
STEP      = 5e-12
RAMP      = 100e-12
FINE_STEP = 5e-12
PARALLEL  = 2

# Threshold cases: mode, leg and the error of the leg-on case, each near the
# turn the drawn leg should give (thr1 one band step of the calibration pump,
# thr0 I/57 of the monitor pump), at the least latency. The monitor mode has
# its own plain +-1 % cases for its gain and offset.
MODE_CALIBRATION = 0
MODE_MONITOR     = 1
THRESHOLDS = {
    "band":    (MODE_CALIBRATION, "thr1", -0.08),
    "monitor": (MODE_MONITOR,     "thr0", -0.02),
}


def case_list():
    return [(error, latency) for latency in LATENCIES for error in ERRORS + EXTREMES]


def threshold_cases():
    """(error, latency, mode, leg) of the runs that the threshold fits read
    beside the plain calibration cases at the least latency."""
    cases = [(error, LATENCIES[0], MODE_MONITOR, None) for error in (+0.01, -0.01)]
    return cases + [(error, LATENCIES[0], mode, leg) for mode, leg, error in THRESHOLDS.values()]


def expected_bit(error):
    """cmp_q for a feedback period of (1 + error) T: 1 when the oscillator is fast."""
    if not np.isfinite(error) or error == 0:
        raise ValueError(f"period error {error!r} has no sign")
    return 1 if error < 0 else 0


def first_edge(error, latency, period=PERIOD, lead=150e-12):
    """Deck time of the first counted reference edge, so the earlier divided clock starts `lead` in."""
    return lead + max(0.0, -(error * period + latency))


def window_end(error, latency, period=PERIOD):
    """Time from the first counted reference edge until both divided clocks have fallen."""
    if not -0.8 < error < 2.0 or latency < 0:
        raise ValueError(f"case outside the detector's range: {error}, {latency}")
    return max(period, period + 2 * error * period + latency)


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------

def decide(q, vdd):
    """Logic level of cmp_q: 1, 0, or None between 10 % and 90 % of the supply."""
    if not np.isfinite(q) or vdd <= 0:
        raise ValueError(f"cmp_q {q!r} at vdd {vdd!r} cannot be read")
    if q > 0.9 * vdd:
        return 1
    if q < 0.1 * vdd:
        return 0
    return None


def latched_bit(q, outn, outp, vdd):
    """cmp_q, kept only when the StrongARM outputs show the same decision."""
    bit = decide(q, vdd)
    low_n, low_p = decide(outn, vdd), decide(outp, vdd)
    if (low_n, low_p) == (0, 1):
        regenerated = 1
    elif (low_n, low_p) == (1, 0):
        regenerated = 0
    else:
        regenerated = None
    return bit if bit == regenerated else None


def sign_errors(results):
    """Comparisons whose bit differs from the sign of the period error; undecided counts."""
    if not results:
        raise ValueError("no comparisons")
    count = 0
    for result in results:
        bit = result["bit"]
        if bit not in (0, 1, None):
            raise ValueError(f"bit {bit!r} is not a decision")
        if bit != expected_bit(result["error"]):
            count += 1
    return count


def worst_margin(differences):
    """Least |vm - vr| over the comparisons."""
    values = np.asarray(differences, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("margins must be finite and present")
    return float(np.min(np.abs(values)))


def plain(result, mode=MODE_CALIBRATION):
    """A case run in the mode with both threshold legs low."""
    return result.get("mode", MODE_CALIBRATION) == mode and result.get("leg") is None


def gain_and_offset(results, latency, mode=MODE_CALIBRATION):
    """Slope of vm - vr in V per unit error, and the error where it crosses zero, from +-1 %."""
    by_error = {result["error"]: result["difference"]
                for result in results if result["latency"] == latency and plain(result, mode)}
    if +0.01 not in by_error or -0.01 not in by_error:
        raise ValueError(f"the +-1 % cases at latency {latency} in mode {mode} are missing")
    slope = (by_error[+0.01] - by_error[-0.01]) / 0.02
    if slope >= 0:
        raise ValueError(f"vm - vr does not fall with the period error (slope {slope})")
    return slope, -(by_error[+0.01] + by_error[-0.01]) / 2 / slope


def threshold(results, mode, leg, latency=LATENCIES[0]):
    """Shift of the decision's turn by an asserted leg, as a fraction of the
    period; positive when the leg raises vr, so the oscillator must be fast by
    that much more to read fast."""
    slope, turn_plain = gain_and_offset(results, latency, mode)
    legged = [result for result in results if result["latency"] == latency
              and result.get("mode", MODE_CALIBRATION) == mode and result.get("leg") == leg]
    if len(legged) != 1:
        raise ValueError(f"{len(legged)} cases with {leg} asserted in mode {mode} at latency {latency}, "
                         "one expected")
    case = legged[0]
    if not np.isfinite(case["difference"]):
        raise ValueError(f"vm - vr with {leg} asserted is not finite")
    turn = case["error"] - case["difference"] / slope
    shift = turn_plain - turn
    if shift <= 0:
        raise ValueError(f"{leg} moves the turn by {shift * 100:+.3f} % of period; the leg only raises vr")
    return float(shift)


def thresholds(results):
    """theta_band and theta_monitor in the plant's unit, and the monitor gain in V per unit error."""
    figures = {f"theta_{name}": threshold(results, mode, leg) for name, (mode, leg, _) in THRESHOLDS.items()}
    figures["monitor_slope"], _ = gain_and_offset(results, LATENCIES[0], MODE_MONITOR)
    return figures


# -----------------------------------------------------------------------------
# Bias
# -----------------------------------------------------------------------------

# The measure pumps take their bias from iref's two legs, as in the core.
# iref's other outputs go into 2-fin diodes and a gate, as in the RC-trim
# bench, and its own vmid tap stays apart from the bench's string.
IREF_LINE      = "xiref  vdd 0 ib_cp ib_ldo ib_pre ib_m ib_r vmid_bias vb iref\n"
IREF_PORTS     = IREF_LINE.split()[1:-1]
IREF_SCHEMATIC = Path(__file__).resolve().parent.parent / "build" / "iref.spice"
IREF_SUBCKT    = re.compile(r"^\s*\.subckt\s+iref\s", re.IGNORECASE | re.MULTILINE)
BIAS_NODES     = ("ib_m", "ib_r")
BIAS_SPAN      = 1e-9
BIAS_DRIFT     = 0.1e-3         # about 0.15 % of the leg current at ss_cold

# Nominal ib_m and ib_r at the release are 0.292, 0.316 and 0.333 V at ff_hot,
# tt and ss_cold. The window adds 0.1 V either side, about four times the
# spread that the seeded thresholds of the pump diode and iref's leg should
# give (an estimate, not a seed run), and still refuses an iref that never
# started, whose flat 0 V has no drift.
BIAS_LEVEL     = (0.19, 0.435)

BIAS_LOADS = """\
ndcp   ib_cp  ib_cp  0 0 nmos_lvt nfin=2 l=20n
ndldo  ib_ldo ib_ldo 0 0 nmos_lvt nfin=2 l=20n
ndpre  ib_pre ib_pre 0 0 nmos_lvt nfin=2 l=20n
ngvb   0      vb     0 0 nmos_lvt nfin=2 l=20n
"""


def iref_source(corner):
    """File that defines iref: the corner's netlist, else iref's own netlisted schematic."""
    if IREF_SUBCKT.search(Path(corner.netlist).read_text()):
        return Path(corner.netlist)
    if not IREF_SCHEMATIC.is_file() or not IREF_SUBCKT.search(IREF_SCHEMATIC.read_text()):
        raise ngspice.SimulationError(f"no iref in {corner.netlist} nor in {IREF_SCHEMATIC}")
    return IREF_SCHEMATIC


def bias_instance(corner):
    """iref as one instance, with an include where the corner's netlist leaves it out."""
    source = iref_source(corner)
    include = "" if source == Path(corner.netlist) else f'.include "{source}"\n'
    return include + IREF_LINE


def bias_drift(wave, release, span=BIAS_SPAN):
    """Largest move of the pump bias nodes over `span` before the release."""
    time = wave["time"]
    if not time[0] <= release - span or not release <= time[-1]:
        raise ValueError(f"the run does not cover {span * 1e9:g} ns before the release")
    drift = 0.0
    for node in BIAS_NODES:
        level = wave[f"v({node})"]
        if not np.all(np.isfinite(level)):
            raise ValueError(f"{node} is not finite")
        start, end = np.interp([release - span, release], time, level)
        drift = max(drift, abs(end - start))
    return float(drift)


def bias_levels(wave, release):
    """Level of each pump bias node at the release."""
    time = wave["time"]
    if not time[0] <= release <= time[-1]:
        raise ValueError("the run does not reach the release")
    levels = {}
    for node in BIAS_NODES:
        level = float(np.interp(release, time, wave[f"v({node})"]))
        if not np.isfinite(level):
            raise ValueError(f"{node} is not finite")
        levels[node] = level
    return levels


def check_bias(wave, release):
    """The pump bias has started and settled by the release."""
    low, high = BIAS_LEVEL
    for node, level in bias_levels(wave, release).items():
        if not low <= level <= high:
            raise ValueError(f"{node} is at {level * 1e3:.1f} mV at the release, outside "
                             f"{low * 1e3:.0f} to {high * 1e3:.0f} mV, so iref has not started or is far off")
    drift = bias_drift(wave, release)
    if drift > BIAS_DRIFT:
        raise ValueError(f"the pump bias still moved {drift * 1e3:.3f} mV in the last "
                         f"{BIAS_SPAN * 1e9:g} ns before the release")
    return drift


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

PROBE_ORDER = ("vm", "vr", "up_m", "dn_m", "up_r", "dn_r", "cmp_q", "on", "op")
PROBES = {"vm": "xfc.vm", "vr": "xfc.vr", "up_m": "xfc.up_m", "dn_m": "xfc.dn_m",
          "up_r": "xfc.up_r", "dn_r": "xfc.dn_r", "cmp_q": "cmp_q",
          "on": "xfc.xcmp.on", "op": "xfc.xcmp.op"}

DRIVER = """\
.subckt driver in out vdd
Np1 mid in vdd vdd pmos_lvt nfin=2 l=20n
Nn1 mid in 0   0   nmos_lvt nfin=2 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=4 l=20n
Nn2 out mid 0   0   nmos_lvt nfin=4 l=20n
.ends driver
"""


def case_title(mode, leg):
    return ("" if mode == MODE_CALIBRATION else ", monitor mode") + ("" if leg is None else f", {leg} asserted")


def clock_time(error, latency):
    """Deck time of the comparator clock: settling, lead-in, window and tail."""
    return SETTLE + first_edge(error, latency) + window_end(error, latency) + TAIL


def trim_levels(code):
    """Logic levels of t0 to t5 for an offset trim code."""
    if int(code) != code or not 0 <= code < 64:
        raise ValueError(f"trim code {code!r} is outside 0 to 63")
    return [(int(code) >> bit) & 1 for bit in range(6)]


LEGS = ("thr0", "thr1")


def compare_instance(code=32, mode=MODE_CALIBRATION, leg=None):
    """The freq_compare instance of the bench, with its trim bits, mode0 and one threshold leg."""
    if mode not in (MODE_CALIBRATION, MODE_MONITOR) or leg not in (None,) + LEGS:
        raise ValueError(f"mode {mode!r} with leg {leg!r} is not a detector case")
    bits = " ".join(f"t{bit}" for bit in range(6))
    mode0 = "mode0" if mode == MODE_MONITOR else "0"
    legs = " ".join(name if name == leg else "0" for name in LEGS)
    return (f"xfc vdd 0 ref fb det_rst det_en ofs_en {mode0} 0 {legs} det_rst cmp_clk vmid ib_m ib_r "
            f"0 0 0 vdd {bits} cmp_q freq_compare\n")


def leg_sources(first, mode=MODE_CALIBRATION, leg=None):
    """mode0 held, and the leg asserted for the reference period from the first counted edge."""
    lines = ""
    if mode == MODE_MONITOR:
        lines += "vmode  mode0 0 {vdd}\n"
    if leg is not None:
        end = first + PERIOD
        lines += (f"vlegs  legs 0 pwl(0 0 {first:.6g} 0 {first + EDGE:.6g} {{vdd}} "
                  f"{end:.6g} {{vdd}} {end + EDGE:.6g} 0)\n"
                  f"xdleg  legs {leg} vdd driver\n")
    return lines


def case_deck(corner, error, latency, code=32, offset_trim=False, circuit=None, probes=None,
              bias=None, mode=MODE_CALIBRATION, leg=None):
    # The deck skips the operating point, which did not converge at -40 C. It
    # starts from zero on every node but vmid and the integrators, and holds
    # det_rst for 15 ns while iref starts and the pump bias settles (12 ns at
    # ss_cold, where pbias slews down from vdd). The supply ramps over 100 ps
    # and the first step is 0.2 ps, because mismatch seeds stopped in the
    # first 15 ps with "timestep too small" at vmid.
    # The restart edge lies one period before the first counted reference
    # edge, ahead of the release: with the flops held in reset it only sets
    # the feedback timing.
    # Breakpoints every 5 ps through the decision keep the comparator's
    # regeneration resolved: without them, 5 ps steps stopped there with
    # "timestep too small".
    # With offset_trim the reference reaches the fb side of the detector
    # through its own copy of the divider path, so the latency given only
    # sets how long the window is allowed to run.
    # A threshold leg is asserted for the one reference period that the logic
    # gives it, from the first counted reference edge, because the leg sources
    # for as long as it is held.
    feedback = PERIOD * (1 + error)
    first = SETTLE + first_edge(error, latency)
    if circuit is not None and (mode != MODE_CALIBRATION or leg is not None):
        raise ValueError("a given circuit carries no mode or threshold pins")
    circuit = compare_instance(code, mode, leg) if circuit is None else circuit
    probes = PROBES if probes is None else probes
    bias = bias_instance(corner) if bias is None else bias
    levels = "".join(f"vt{bit}    t{bit}   0 {{vdd*{level}}}\n"
                     for bit, level in enumerate(trim_levels(code)))
    if offset_trim:
        feedback_source = "vfbs   fbs  0 {vdd}"
        ofs_level = "{vdd}"
    else:
        feedback_source = (f"vfbs   fbs  0 pulse(0 {{vdd}} {first + error * PERIOD + latency:.6g} "
                           f"{EDGE:.3g} {EDGE:.3g} {feedback / 2 - EDGE:.6g} {feedback:.6g})")
        ofs_level = "0"
    release = SETTLE + RELEASE
    clock = clock_time(error, latency)
    stop = clock + DECISION
    count = int(round((DECISION + 5 * FINE_STEP) / FINE_STEP))
    comb = " ".join(f"{clock - 5 * FINE_STEP + k * FINE_STEP:.6g} {k % 2}m" for k in range(count + 1))
    return f"""* detector bench: error {error:+.2f}, latency {latency * 1e9:.2f} ns{case_title(mode, leg)}
{ngspice.includes(corner)}
{DRIVER}
* Supply and vmid string. The string is stiffer than the reference's own
* (near 9 kohm) so that the integrators, kicked as the gates settle from
* zero, are back at vmid within the hold; they are off the string through
* the measurement.
vsup   vdd  0 pwl(0 0 {RAMP:.3g} {{vdd}})
rtop   vdd  vmid 2k
rbot   vmid 0    2k

* Pump bias from iref's two legs, other outputs into loads
{bias}{BIAS_LOADS}
* Reference and feedback, logic outputs
vrefs  refs 0 pulse(0 {{vdd}} {first:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
{feedback_source}
vrsts  rsts 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + EDGE:.6g} 0)
vens   ens  0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})
vcks   cks  0 pwl(0 0 {clock:.6g} 0 {clock + EDGE:.6g} {{vdd}})
xdref  refs ref     vdd driver
xdfb   fbs  fb      vdd driver
xdrst  rsts det_rst vdd driver
xden   ens  det_en  vdd driver
xdck   cks  cmp_clk vdd driver

* Mode, threshold legs, integrators released with the detector
vofs   ofs_en 0 {ofs_level}
{leg_sources(first, mode, leg)}{levels}{circuit}

.ic v(vmid)={{vdd/2}} v({probes["vm"]})={{vdd/2}} v({probes["vr"]})={{vdd/2}}

* Breakpoints through the decision
vcomb  comb 0 pwl(0 0 {comb})
rcomb  comb 0 1k

.tran 0.2p {stop:.6g} 0 {STEP:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata case.txt {" ".join(f"v({probes[name]})" for name in PROBE_ORDER)} {" ".join(f"v({node})" for node in BIAS_NODES)}
.endc
.end
""", clock, stop


# -----------------------------------------------------------------------------
# One case
# -----------------------------------------------------------------------------

PUMP_INPUTS = ("up_m", "dn_m", "up_r", "dn_r")


def integrators_at(wave, clock, vdd, probes=None):
    """vm and vr at the last point before the clock; every pump input must be off by then."""
    probes = PROBES if probes is None else probes
    before = np.nonzero(wave["time"] < clock)[0]
    if before.size == 0:
        raise ValueError(f"no point before the clock at {clock:.4g} s")
    index = before[-1]
    for name in PUMP_INPUTS:
        if wave[f"v({probes[name]})"][index] > vdd / 2:
            raise ValueError(f"{name} is still on when the comparator is clocked")
    return float(wave[f"v({probes['vm']})"][index]), float(wave[f"v({probes['vr']})"][index])


def read_case(wave, clock, vdd, probes=None):
    """vm, vr before the clock and the latched decision at the end of the run."""
    probes = PROBES if probes is None else probes
    vm, vr = integrators_at(wave, clock, vdd, probes)
    bit = latched_bit(wave[f"v({probes['cmp_q']})"][-1], wave[f"v({probes['on']})"][-1],
                      wave[f"v({probes['op']})"][-1], vdd)
    return vm, vr, bit


def run_case(corner, index, error, latency, mode=MODE_CALIBRATION, leg=None):
    folder = corner.folder / f"case{index:02d}"
    deck, clock, stop = case_deck(corner, error, latency, mode=mode, leg=leg)
    ngspice.run(deck, folder, "case")
    wave = ngspice.table(folder / "case.txt", stop=stop)
    check_bias(wave, SETTLE + RELEASE)
    vm, vr, bit = read_case(wave, clock, corner.vdd)
    return {"error": error, "latency": latency, "mode": mode, "leg": leg, "vm": vm, "vr": vr,
            "difference": vm - vr, "bit": bit}


def sign_map(results):
    """Decision for each (error, latency) case, None where undecided."""
    return {(result["error"], result["latency"]): result["bit"] for result in results}


def measure(corner):
    """Detector gain, crossings and sign map at a corner; raises SimulationError on a failed run."""
    cases = [case + (MODE_CALIBRATION, None) for case in case_list()] + threshold_cases()
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = [pool.submit(run_case, corner, index, *case) for index, case in enumerate(cases)]
        try:
            results = [job.result() for job in jobs]
        except ValueError as failure:
            for job in jobs:
                job.cancel()
            raise ngspice.SimulationError(str(failure)) from None
        except BaseException:
            for job in jobs:
                job.cancel()
            raise

    try:
        slope, offset_least = gain_and_offset(results, LATENCIES[0])
        _, offset_greatest = gain_and_offset(results, LATENCIES[-1])
        legs = thresholds(results)
    except ValueError as failure:
        raise ngspice.SimulationError(str(failure)) from None
    calibration = [result for result in results if plain(result)]
    return {
        "results":                     results,
        "sign_map":                    sign_map(calibration),
        "sign_errors":                 sign_errors(calibration),
        "cases":                       len(calibration),
        "undecided":                   sum(result["bit"] is None for result in calibration),
        "worst_margin_mv":             worst_margin([result["difference"] for result in calibration]) * 1e3,
        "gain_mv_per_pct":             -slope * 1e3 / 100,
        "offset_pct_least_latency":    offset_least * 100,
        "offset_pct_greatest_latency": offset_greatest * 100,
        "theta_band_pct":              legs["theta_band"] * 100,
        "theta_monitor_pct":           legs["theta_monitor"] * 100,
        "monitor_gain_mv_per_pct":     -legs["monitor_slope"] * 1e3 / 100,
    }


def main():
    corner = ngspice.corner()
    print(f"# iref from {iref_source(corner)}", file=sys.stderr)
    figures = measure(corner)
    for result in figures["results"]:
        print(f"# error {result['error']:+.2f} latency {result['latency'] * 1e9:.2f} ns"
              f"{case_title(result['mode'], result['leg'])}: "
              f"vm {result['vm']:.4f} vr {result['vr']:.4f} "
              f"vm-vr {result['difference'] * 1e3:+.2f} mV bit {result['bit']} "
              f"expected {expected_bit(result['error']) if plain(result) else '-'}", file=sys.stderr)

    ngspice.report({name: value for name, value in figures.items()
                    if name not in ("results", "sign_map")})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"detector: {failure}", file=sys.stderr)
        sys.exit(1)
