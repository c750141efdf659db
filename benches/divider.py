# =============================================================================
# divider.py    Feedback divider speed, restart and power testbench
# =============================================================================

import concurrent.futures
import math
import re
import sys

import numpy as np

import lockmeasure
import ngspice
import osc

REFERENCE = 312.5e6
SPEED_N   = (24, 21, 20, 16)     # the mapping's corners, likeliest miss first
LOCK_N    = (16, 20, 21, 24)
GATE      = 1.10                 # first search point, as a share of the fastest state
SEARCH    = 2                    # bisection steps beside the gate
SPAN      = (0.5, 3.0)           # search bounds, as a share of the fastest state
TOP_SHARE = 0.8                  # top of the control window as a share of vdd
RESET     = 0.2e-9
RESET_CKS = 3
STEPS     = 50                   # time steps a clock period at most
STEP_CAP  = 1e-12
LOCK_CAP  = 3e-12                # largest step below 8 GHz
EDGE      = 1 / 3                # ring node transition as a share of the period
LOGIC_PIN = 1e-15                # logic input and route on fb
CLK_LOAD  = 20e-15
TAIL      = 0.15e-9              # room for the last output edge's latency
JOBS      = 2

MeasureError = lockmeasure.MeasureError


# -----------------------------------------------------------------------------
# Edge measurements
# -----------------------------------------------------------------------------

def codes(n):
    """Program and swallow counts for a division ratio, N = 4P + S."""
    if not 16 <= n <= 24 or int(n) != n:
        raise MeasureError(f"N = {n} is outside 16 to 24")
    return (4, n - 16) if n <= 20 else (5, n - 20)


def edges_per_period(clock, output):
    """Clock edges in each interval between consecutive output edges."""
    clock = lockmeasure.checked_edges("clock", clock, 2)
    output = lockmeasure.checked_edges("output", output, 2)
    if output[0] < clock[0] or output[-1] > clock[-1]:
        raise MeasureError("output edges lie outside the clock record")
    below = np.searchsorted(clock, output, side="left")
    return np.diff(below)


def launching(clock, events):
    """Index of the last clock edge before each event."""
    clock = lockmeasure.checked_edges("clock", clock, 1)
    events = lockmeasure.checked_edges("events", events, 1)
    index = np.searchsorted(clock, events, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an event comes before every clock edge")
    return index


def latencies(clock, prescaled, output):
    """Delay from the oscillator edge that launches each output edge.

    Each output edge is traced back to the prescaler edge that clocked it
    and that edge to the oscillator edge that clocked the prescaler.
    """
    clock = lockmeasure.checked_edges("clock", clock, 1)
    prescaled = lockmeasure.checked_edges("prescaled", prescaled, 1)
    output = lockmeasure.checked_edges("output", output, 1)
    launch = clock[launching(clock, prescaled[launching(prescaled, output)])]
    return output - launch


def restart(release, clock, prescaled, output):
    """First output edge after the reset release.

    Returns its delay from the release and the number of its launching
    oscillator edge, counting the first edge after the release as 1.
    """
    clock = lockmeasure.checked_edges("clock", clock, 1)
    output = lockmeasure.checked_edges("output", output, 1)
    if not math.isfinite(release):
        raise MeasureError("release time is not finite")
    after = output[output > release]
    if after.size == 0:
        raise MeasureError("no output edge after the release")
    prescaled = lockmeasure.checked_edges("prescaled", prescaled, 1)
    launch = launching(clock, prescaled[launching(prescaled, after[:1])])[0]
    first = np.searchsorted(clock, release, side="right")
    return after[0] - release, int(launch - first + 1)


def counts_right(n, release, clock, prescaled, output, periods=1):
    """True when the divider restarts on edge N + 1 or N + 2 and then counts N.

    A missing output edge, a wrong count or a restart on any other edge is a
    miss. Edge records that cannot be read raise MeasureError."""
    clock = lockmeasure.checked_edges("clock", clock, 2)
    output = np.asarray(output, float)
    after = output[output > release]
    if after.size < periods + 1:
        return False
    after = after[:periods + 1]
    prescaled = np.asarray(prescaled, float)
    if prescaled[prescaled < after[0]].size == 0:
        return False
    edge = restart(release, clock, prescaled, after)[1]
    counts = edges_per_period(clock, after)
    return edge in (n + 1, n + 2) and bool(np.all(counts == n))


def highest_passing(passes, low, high, steps):
    """Bisection in log frequency for the highest frequency that passes.

    passes(f) is called at most steps times. Returns the highest frequency
    seen to pass, or None when none did; low and high are taken as a pass
    and a miss without a run."""
    if not 0 < low < high or steps < 1:
        raise MeasureError(f"search from {low:.4g} to {high:.4g} Hz in {steps} steps")
    best = None
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = best = middle
        else:
            high = middle
    return best


def high_widths(rises, falls):
    """Width of each high pulse that starts at a rising edge and ends at the next falling edge."""
    rises = lockmeasure.checked_edges("rising", rises, 1)
    falls = lockmeasure.checked_edges("falling", falls, 1)
    after = np.searchsorted(falls, rises, side="right")
    closed = after < falls.size
    if not np.any(closed):
        raise MeasureError("no high pulse ends inside the record")
    return falls[after[closed]] - rises[closed]


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a source whose branch current is negative when sourcing."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must match and hold two points or more")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    energy = -np.trapezoid(current[inside], time[inside]) * supply
    return energy / (time[inside][-1] - time[inside][0])


def analysis_seconds(log):
    found = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise MeasureError("the log gives no analysis time")
    return float(found.group(1))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def summarize(locked, speed, fastest):
    """Figures from the runs at the lock frequencies and from the speed search."""
    if {r["n"] for r in locked} != set(LOCK_N) or len(locked) != len(LOCK_N):
        raise MeasureError("runs at the lock frequencies are missing or repeated")
    if not fastest > 0:
        raise MeasureError("the fastest visited frequency is not positive")
    right = [r for r in locked if r["right"]]
    top = [r for r in right if r["n"] == max(LOCK_N)]
    if not top:
        raise MeasureError(f"N = {max(LOCK_N)} miscounts at its lock frequency, so it has no power figure")
    latency = np.concatenate([r["latency"] for r in right])
    fmax = speed["fmax"] or 0.0
    return {
        "fmax_ghz": fmax / 1e9,
        "fastest_visited_ghz": fastest / 1e9,
        "margin_pct": 100.0 * (fmax / fastest - 1.0),
        "search_top_ghz": speed["top"] / 1e9,
        "wrong_at_lock": len(locked) - len(right),
        "restart_late": sum(r["restart_edges"] == r["n"] + 2 for r in right),
        "latency_min_ps": latency.min() * 1e12,
        "latency_max_ps": latency.max() * 1e12,
        "restart_excess_min_ps": min(r["excess"] for r in right) * 1e12,
        "restart_excess_max_ps": max(r["excess"] for r in right) * 1e12,
        "fb_high_min_ns": min(r["high"] for r in right) * 1e9,
        "current_7g5_ua": top[0]["current"] * 1e6,
        "power_7g5_uw": top[0]["power"] * 1e6,
        "outbuf_power_7g5_mw": top[0]["outbuf"] * 1e3,
    }


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def divider_deck(corner, n, rate, phase, vreg, cap=None):
    program, swallow = codes(n)
    period = 1 / rate
    reset = max(RESET, RESET_CKS * period)
    release = reset + phase * period
    stop = release + (2 * n + 3) * period + TAIL
    edge = EDGE * period
    bits = [(program >> i) & 1 for i in range(3)] + [(swallow >> i) & 1 for i in range(3)]
    names = ["p0", "p1", "p2", "s0", "s1", "s2"]
    levels = "\n".join(f"v{name} {name} 0 {{{bit} * vdd}}" for name, bit in zip(names, bits))
    step = min(STEP_CAP if cap is None else cap, period / STEPS)
    return f"""* divider N = {n} at {rate / 1e9:.4g} GHz, corner {corner.name}
{ngspice.includes(corner)}.option method=trap

* Supplies
vdiv vddiv 0 {{vdd}}
vsup vdd   0 {{vdd}}
vbuf vddob 0 {{vdd}}
vreg vreg  0 {vreg:.6f}

* Ring node swing into a copy of the ring's output stage, then the level restore
vnode node 0 pulse({vreg:.6f} 0 0 {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})
Nro1 osc node vreg vreg pmos_lvt nfin=16 l=20n
Nro2 osc node 0    0    nmos_lvt nfin=16 l=20n
xlr  vdd 0 vreg osc ck lvlrest
xob  vddob 0 ck clk_out outbuf
cout clk_out 0 {CLK_LOAD:g}

* Restart from a logic flop through two inverters
vrst rstr 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)
Nr1 rst1 rstr vdd vdd pmos_lvt nfin=1 l=20n
Nr2 rst1 rstr 0   0   nmos_lvt nfin=1 l=20n
Nr3 rst  rst1 vdd vdd pmos_lvt nfin=2 l=20n
Nr4 rst  rst1 0   0   nmos_lvt nfin=2 l=20n

* Codes
{levels}

* Divider
xpre vddiv 0 ck mc rst pck prescaler
xsw  vddiv 0 pck p0 p1 p2 s0 s1 s2 rst mc fb swallow

* fb loads: the PFD's input pair, the detector's input inverter, a logic pin
Nl1 lp fb vdd vdd pmos_lvt nfin=2 l=20n
Nl2 ln fb 0   0   nmos_lvt nfin=3 l=20n
Nl3 li fb vdd vdd pmos_lvt nfin=2 l=20n
Nl4 li fb 0   0   nmos_lvt nfin=2 l=20n
cl1 lp vdd 0.1f
cl2 ln 0   0.1f
cl3 li 0   0.2f
clg fb 0   {LOGIC_PIN:g}

* Every node starts at zero: the slow cold corner finds no operating point
* for the floating TSPC nodes, and the held reset sets the state anyway.
.tran {step:.4e} {stop:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata wave.txt v(ck) v(pck) v(fb) v(rst) i(vdiv) i(vbuf)
.endc
.end
""", stop


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_divider(corner, n, rate, phase, vreg, cap=STEP_CAP):
    folder = corner.folder / f"div_{n}_{rate / 1e9:.4f}"
    deck, stop = divider_deck(corner, n, rate, phase, vreg, cap)
    log = ngspice.run(deck, folder, "divider")
    wave = ngspice.table(folder / "wave.txt", stop=stop)
    time, supply = wave["time"], corner.vdd
    half = supply / 2
    clock = ngspice.crossings(time, wave["v(ck)"], half)
    prescaled = ngspice.crossings(time, wave["v(pck)"], half)
    output = ngspice.crossings(time, wave["v(fb)"], half)
    # The zero start lets rst cross half the supply in the first picoseconds
    releases = ngspice.crossings(time, wave["v(rst)"], half, "fall")
    releases = releases[releases > RESET / 2]
    if releases.size != 1:
        raise ngspice.SimulationError(f"N = {n} at {rate / 1e9:.4g} GHz: rst falls {releases.size} times")
    release = releases[0]
    result = {"n": n, "rate": rate, "cpu": analysis_seconds(log),
              "right": counts_right(n, release, clock, prescaled, output)}
    if not result["right"]:
        return result
    output = output[output > release]
    falls = ngspice.crossings(time, wave["v(fb)"], half, "fall")
    start, end = output[0], output[-1]
    power = average_power(time, wave["i(vdiv)"], supply, start, end)
    delay, edges = restart(release, clock, prescaled, output)
    result.update({
        "latency": latencies(clock, prescaled, output),
        "restart_edges": edges,
        "excess": delay - n / rate,
        "high": high_widths(output, falls[falls > release]).min(),
        "power": power,
        "current": power / supply,
        "outbuf": average_power(time, wave["i(vbuf)"], supply, start, end),
    })
    return result


def fastest_state(corner):
    """Frequency (Hz) and regulator voltage of band 0 at the top of the control window."""
    grid, freq, power = osc.tuning(corner, bands=[0], grid=[TOP_SHARE * corner.vdd])
    return freq[0, 0] * 1e9, power[(0, 0)][0]


def golden(index):
    return (index * (math.sqrt(5) - 1) / 2) % 1.0


def survey(corner, log=None):
    """Fastest ring state, runs at the lock frequencies and the speed search."""
    log = log or (lambda text: None)
    try:
        fastest, vreg = fastest_state(corner)
    except (ValueError, KeyError, IndexError) as error:
        raise ngspice.SimulationError(f"fastest ring state: {error}") from None
    log(f"fastest ring state {fastest / 1e9:.3f} GHz, vreg {vreg:.3f} V")
    trials = iter(range(1000))

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        def batch(jobs, cap=STEP_CAP):
            futures = [pool.submit(run_divider, corner, n, rate, golden(next(trials)), vreg, cap)
                       for n, rate in jobs]
            return [future.result() for future in futures]

        def passes(rate):
            # Pairs in order, stopping after the first pair with a miss
            for first in range(0, len(SPEED_N), JOBS):
                results = batch([(n, rate) for n in SPEED_N[first:first + JOBS]])
                for r in results:
                    log(f"N = {r['n']:2d} at {rate / 1e9:7.3f} GHz: {'right' if r['right'] else 'miss'}")
                    cpu.append(r["cpu"])
                if not all(r["right"] for r in results):
                    return False
            return True

        cpu = []
        try:
            locked = batch([(n, n * REFERENCE) for n in LOCK_N], LOCK_CAP)
            for r in locked:
                log(f"N = {r['n']:2d} at {r['rate'] / 1e9:7.3f} GHz (lock): {'right' if r['right'] else 'miss'}")
            gate, top = GATE * fastest, SPAN[1] * fastest
            if passes(gate):
                fmax = highest_passing(passes, gate, top, SEARCH) or gate
            else:
                fmax = highest_passing(passes, SPAN[0] * fastest, gate, SEARCH)
        except MeasureError as error:
            raise ngspice.SimulationError(str(error)) from None
    cpu += [r["cpu"] for r in locked]
    log(f"analysis time {sum(cpu):.0f} s in {len(cpu)} divider runs")
    return {"fastest": fastest, "locked": locked, "speed": {"fmax": fmax, "top": top}}


def measure(corner):
    """Divider figures at the corner for the model."""
    found = survey(corner)
    right = [r for r in found["locked"] if r["right"]]
    if len(right) != len(found["locked"]):
        raise ngspice.SimulationError("the divider miscounts at a lock frequency")
    latency = np.concatenate([r["latency"] for r in right])
    return {
        "latency_min_s": float(latency.min()),
        "latency_max_s": float(latency.max()),
        "fmax_hz": float(found["speed"]["fmax"] or 0.0),
        "fastest_visited_hz": float(found["fastest"]),
    }


def main():
    corner = ngspice.corner()
    found = survey(corner, log=lambda text: print("# " + text, file=sys.stderr))
    figures = summarize(found["locked"], found["speed"], found["fastest"])
    ngspice.report(figures)
    if figures["wrong_at_lock"]:
        sys.exit("divider: a count is wrong at a lock frequency")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
