# =============================================================================
# divider.py    Feedback divider and output buffer testbench
# =============================================================================

import concurrent.futures
import math
import re
import sys

import numpy as np

import lockmeasure
import ngspice

RATES     = (7.5e9, 5.0e9)
MARGIN    = 8.0e9
MARGIN_N  = (16, 20, 24)
PERIODS   = 2
RESET     = 1.0e-9
STEP      = 1.0e-12
FB_LOAD   = 2e-15
CLK_LOAD  = 20e-15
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

def summarize(results):
    """Worst figures over the runs at the listed rates; the margin rate only counts periods."""
    listed = [r for r in results if r["rate"] in RATES]
    margin = [r for r in results if r["rate"] == MARGIN]
    fast = [r for r in listed if r["rate"] == RATES[0]]
    if not fast or len(listed) + len(margin) != len(results):
        raise MeasureError("runs at the listed rates are missing or a rate is unknown")
    latency = np.concatenate([r["latency"] for r in listed])
    return {
        "wrong_periods": sum(r["wrong"] for r in listed),
        "wrong_periods_8ghz": sum(r["wrong"] for r in margin),
        "restart_edges_off": sum(r["restart_edges"] not in (r["n"] + 1, r["n"] + 2) for r in listed),
        "restart_late": sum(r["restart_edges"] == r["n"] + 2 for r in listed),
        "latency_min_ns": latency.min() * 1e9,
        "latency_max_ns": latency.max() * 1e9,
        "restart_min_ns": min(r["restart"] for r in listed) * 1e9,
        "restart_max_ns": max(r["restart"] for r in listed) * 1e9,
        "restart_excess_min_ns": min(r["excess"] for r in listed) * 1e9,
        "restart_excess_max_ns": max(r["excess"] for r in listed) * 1e9,
        "fb_high_min_ns": min(r["high"] for r in listed) * 1e9,
        "power_7g5_mw": max(r["power"] for r in fast) * 1e3,
        "cpu_s_per_ns": float(np.median([r["cpu"] for r in fast])),
    }


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

DRIVERS = """\
* clock and reset through two inverters each, off the measured supply
vsup vdd 0 {{vdd}}
vdiv vddiv 0 {{vdd}}
vck ckr 0 pulse(0 {{vdd}} 0 10p 10p {half:.6e} {period:.6e})
Nd1 ck1 ckr vdd vdd pmos_lvt nfin=3 l=20n
Nd2 ck1 ckr 0 0 nmos_lvt nfin=2 l=20n
Nd3 ck ck1 vdd vdd pmos_lvt nfin=6 l=20n
Nd4 ck ck1 0 0 nmos_lvt nfin=4 l=20n
vrst rstr 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release_end:.6e} 0)
Nd5 rst1 rstr vdd vdd pmos_lvt nfin=1 l=20n
Nd6 rst1 rstr 0 0 nmos_lvt nfin=1 l=20n
Nd7 rst rst1 vdd vdd pmos_lvt nfin=2 l=20n
Nd8 rst rst1 0 0 nmos_lvt nfin=2 l=20n
"""


def divider_deck(corner, n, rate, phase):
    program, swallow = codes(n)
    period = 1 / rate
    release = RESET + phase * period
    stop = release + (n + 2 + PERIODS * n) * period + 0.2e-9
    bits = [(program >> i) & 1 for i in range(3)] + [(swallow >> i) & 1 for i in range(3)]
    names = ["p0", "p1", "p2", "s0", "s1", "s2"]
    levels = "\n".join(f"v{name} {name} 0 {{{bit} * vdd}}" for name, bit in zip(names, bits))
    deck = f"* divider N = {n} at {rate / 1e9:g} GHz, corner {corner.name}\n"
    deck += ngspice.includes(corner)
    deck += ".option method=trap\n"
    deck += DRIVERS.format(half=period / 2 - 10e-12, period=period, release=release, release_end=release + 20e-12)
    deck += levels + "\n"
    deck += "xpre vddiv 0 ck mc rst pck prescaler\n"
    deck += "xsw vddiv 0 pck p0 p1 p2 s0 s1 s2 rst mc fb swallow\n"
    deck += f"cfb fb 0 {FB_LOAD:g}\n"
    # Every node starts at zero: the slow cold corner finds no operating point
    # for the floating TSPC nodes, and the held reset sets the state anyway.
    deck += f".tran {STEP:g} {stop:.6e} uic\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nrun\nrusage time\n"
    deck += "wrdata wave.txt v(ck) v(pck) v(fb) v(rst) i(vdiv)\n.endc\n.end\n"
    return deck, stop


def outbuf_deck(corner, rate):
    period = 1 / rate
    stop = 3e-9
    deck = f"* output buffer at {rate / 1e9:g} GHz, corner {corner.name}\n"
    deck += ngspice.includes(corner)
    deck += ".option method=trap\n"
    deck += DRIVERS.format(half=period / 2 - 10e-12, period=period, release=0.1e-9, release_end=0.12e-9)
    deck += "xob vddiv 0 ck clk_out outbuf\n"
    deck += f"cout clk_out 0 {CLK_LOAD:g}\n"
    deck += f".tran {STEP / 2:g} {stop:.6e} uic\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    deck += "wrdata wave.txt v(ck) v(clk_out) i(vdiv)\n.endc\n.end\n"
    return deck, stop


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_divider(corner, n, rate, phase):
    folder = corner.folder / f"div_{n}_{rate / 1e9:g}"
    deck, stop = divider_deck(corner, n, rate, phase)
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
        raise MeasureError(f"N = {n} at {rate / 1e9:g} GHz: rst falls {releases.size} times")
    release = releases[0]
    output = output[output > release]
    falls = ngspice.crossings(time, wave["v(fb)"], half, "fall")
    if output.size < PERIODS + 1:
        raise MeasureError(f"N = {n} at {rate / 1e9:g} GHz: {output.size} feedback edges after the release")
    counts = edges_per_period(clock, output)
    delay, counted = restart(release, clock, prescaled, output)
    return {
        "n": n, "rate": rate,
        "wrong": int(np.count_nonzero(counts != n)),
        "latency": latencies(clock, prescaled, output),
        "restart": delay,
        "excess": delay - n / rate,
        "restart_edges": counted,
        "high": high_widths(output, falls[falls > release]).min(),
        "power": average_power(time, wave["i(vdiv)"], supply, output[0], output[-1]),
        "cpu": analysis_seconds(log) / (stop * 1e9),
    }


def run_outbuf(corner, rate):
    folder = corner.folder / "outbuf"
    deck, stop = outbuf_deck(corner, rate)
    ngspice.run(deck, folder, "outbuf")
    wave = ngspice.table(folder / "wave.txt", stop=stop)
    time, out, supply = wave["time"], wave["v(clk_out)"], corner.vdd
    low, high = ngspice.crossings(time, out, 0.2 * supply), ngspice.crossings(time, out, 0.8 * supply)
    if low.size < 4 or high.size < 4:
        raise MeasureError("clk_out does not swing from 20 % to 80 % of the supply")
    high = high[high > low[1]]
    rise = high[0] - low[low < high[0]][-1]
    falls_high = ngspice.crossings(time, out, 0.8 * supply, "fall")
    falls_low = ngspice.crossings(time, out, 0.2 * supply, "fall")
    falls_low = falls_low[falls_low > falls_high[1]]
    fall = falls_low[0] - falls_high[falls_high < falls_low[0]][-1]
    clock = ngspice.crossings(time, wave["v(ck)"], supply / 2)
    start, stop_window = clock[2], clock[2] + 10 / rate
    return {
        "rise": rise, "fall": fall,
        "power": average_power(time, wave["i(vdiv)"], supply, start, stop_window),
    }


def cases():
    golden = (math.sqrt(5) - 1) / 2
    listed = [(n, rate) for rate in RATES for n in range(16, 25)] + [(n, MARGIN) for n in MARGIN_N]
    return [(n, rate, (index * golden) % 1.0) for index, (n, rate) in enumerate(listed)]


def main():
    corner = ngspice.corner()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_divider, corner, n, rate, phase) for n, rate, phase in cases()]
        buffer = pool.submit(run_outbuf, corner, RATES[0])
        results = [job.result() for job in jobs]
        buffer = buffer.result()

    for r in results:
        print(f"# N = {r['n']:2d} at {r['rate'] / 1e9:3.1f} GHz: wrong periods {r['wrong']}, "
              f"latency {r['latency'].min() * 1e9:.4f} to {r['latency'].max() * 1e9:.4f} ns, "
              f"restart {r['restart'] * 1e9:.4f} ns, launched by clock edge {r['restart_edges']}",
              file=sys.stderr)
    figures = summarize(results)
    figures.update({
        "outbuf_power_mw": buffer["power"] * 1e3,
        "outbuf_rise_ps": buffer["rise"] * 1e12,
        "outbuf_fall_ps": buffer["fall"] * 1e12,
    })
    ngspice.report(figures)
    if figures["wrong_periods"] or figures["wrong_periods_8ghz"] or figures["restart_edges_off"]:
        sys.exit("divider: a period or a restart count is wrong")


if __name__ == "__main__":
    main()
