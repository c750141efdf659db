#!/usr/bin/env python3
# =============================================================================
# preset.py    Preset DAC and loop filter settling bench
# =============================================================================

import re
import sys

import numpy as np

import ngspice

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

CODES       = 64
MSB         = 32
FULL        = 63
SPAN_DOWN   = 0.2             # vmid - vpre at code 63, share of vdd
TOP_UP      = 0.8             # vpre at code 63 upward, share of vdd
WINDOW      = 30e-9           # time given to each settling step
FIRST_WINDOW = 20e-9          # shorter window of the first settling run
GUARD       = 2e-9            # time a step must stay settled before its window ends
EDGE        = 60e-12          # code edge at the logic output
R_LOGIC     = 1e3             # logic output impedance
MAX_STEP    = 5e-12             # 10 and 20 ps lost the step at code edges
START_STOP  = 40e-9           # start-up run from an empty filter
FIRST_START = 30e-9           # shorter first start-up run
LOAD        = 1e-3            # current forced into vpre for the output resistance
RC_CODE     = 3               # filter trim code during the preset
DWELL       = 3e-9            # time a code is held on the staircase
TURN        = 2e-9            # dir change ahead of the first step its way

# Operating points of the filter inverters against the large switch gates went
# singular on the first Newton step, as in the pump bench. A 1 Tohm shunt on
# every node, a lower gmin and more Newton iterations let them converge.
SHUNT = ".option rshunt=1e12 gmin=1e-14 itl1=1000 itl2=1000"

# Code sequence of the settling run: (direction, code), one a window
STEPS = ((0, FULL), (0, 0), (0, MSB), (0, 0), (1, FULL), (1, 0), (1, MSB), (1, 0))


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def transfer(volts, direction):
    # volts[code] for codes 0 to 63; down steps count positive below vmid
    volts = np.asarray(volts, float)
    if volts.shape != (CODES,) or not np.all(np.isfinite(volts)):
        raise ValueError(f"need {CODES} finite levels, one a code")
    if direction not in (0, 1):
        raise ValueError(f"direction is 0 or 1, not {direction!r}")
    sign = 1.0 if direction else -1.0
    steps = sign * np.diff(volts)
    lsb = sign * (volts[-1] - volts[0]) / FULL
    if lsb <= 0:
        raise ValueError("the span runs the wrong way")
    return {"lsb": float(lsb), "monotonic": bool(np.all(steps > 0)),
            "dnl": float(np.max(np.abs(steps / lsb - 1)))}


def settle_time(t, v, start, stop, final, tolerance):
    # time from start until v stays within tolerance of final up to stop
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("time and value arrays must match and rise in time")
    if tolerance <= 0 or not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise ValueError("step window outside the record")
    inside = (t >= start) & (t <= stop)
    ts, vs = t[inside], v[inside]
    away = np.nonzero(np.abs(vs - final) > tolerance)[0]
    if away.size == 0:
        return 0.0
    last = away[-1]
    if last + 1 >= ts.size:
        raise ValueError(f"not within {tolerance * 1e3:.2f} mV of {final:.4f} V by the end of the window")
    return float(ts[last + 1] - start)


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0 to {CODES - 1}")
    return [code >> bit & 1 for bit in range(6)]


def pwl(vdd, events, level_of):
    # events: (time, direction, code); level_of picks one logic level from an event
    level = vdd * level_of(events[0])
    points = [f"0 {level:g}"]
    for at, *state in events[1:]:
        new = vdd * level_of((at, *state))
        points += [f"{at:.6g} {level:g}", f"{at + EDGE:.6g} {new:g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def subckt_pins(netlist, name):
    text = netlist.read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ngspice.SimulationError(f"no subcircuit {name} in {netlist}")
    body = text[found.end():text.lower().find(".ends", found.end())]
    return found.group(1).split(), body


def filter_instance(corner):
    # The filter's trim width follows its own netlist, so every rc pin is tied
    # to the trim code and any other unknown pin stops the run.
    pins, body = subckt_pins(corner.netlist, "lf")
    vdd = corner.vdd
    nets, sources, nodeset = [], [], []
    for pin in pins:
        bit = re.fullmatch(r"rc(\d+)", pin)
        if pin in ("vdd", "vss", "vctrl", "vpre", "cal_en"):
            nets.append(pin)
        elif bit:
            high = RC_CODE >> int(bit.group(1)) & 1
            nets.append(pin)
            sources.append(f"v{pin} {pin} 0 {vdd if high else 0}")
            if re.search(rf"\b{pin}_b\b", body):
                nodeset.append(f"v(xlf.{pin}_b)={0 if high else vdd}")
        else:
            raise ngspice.SimulationError(f"filter pin {pin} has no source in the preset bench")
    for node, high in (("cal_n", 0), ("cal_t", 1), ("cal_b", 0)):
        if re.search(rf"\b{node}\b", body):
            nodeset.append(f"v(xlf.{node})={vdd if high else 0}")
    lines = sources + [f"xlf {' '.join(nets)} lf"]
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    return "\n".join(lines)


def bench(corner, logic, load=True):
    vdd = corner.vdd
    filter_load = f"vcal cal_en 0 {vdd}\n{filter_instance(corner)}" if load else ""
    return f"""{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vss vss 0 0

* bias and vmid from the reference, other outputs into their diode inputs
xiref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
nd_cp  ib_cp  ib_cp  vss vss nmos_lvt nfin=2 l=20n
nd_ldo ib_ldo ib_ldo vss vss nmos_lvt nfin=2 l=20n
nd_mpm ib_mpm ib_mpm vss vss nmos_lvt nfin=2 l=20n
nd_mpr ib_mpr ib_mpr vss vss nmos_lvt nfin=2 l=20n

{logic}
xdac vdd vss vmid f0 f1 f2 f3 f4 f5 dir ib_pre vpre presetdac
{filter_load}
{SHUNT}
"""


def static_logic(vdd):
    return "".join(f"vf{bit} f{bit} 0 0\n" for bit in range(6)) + "vdir dir 0 0\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def staircase(corner, folder, direction):
    # Every code in turn for DWELL, with a load step of +-LOAD on vpre ahead of
    # the codes (code 0) and after them (code 63).
    vdd = corner.vdd
    events = [(0.0, direction, 0)] + [((3 + code) * DWELL, direction, code) for code in range(1, CODES)]
    stop = (CODES + 5) * DWELL
    load = (f"pwl(0 0 {DWELL:g} 0 {DWELL + EDGE:g} {LOAD:g} {2 * DWELL:g} {LOAD:g} {2 * DWELL + EDGE:g} {-LOAD:g}"
            f" {3 * DWELL:g} {-LOAD:g} {3 * DWELL + EDGE:g} 0 {(CODES + 3) * DWELL:g} 0"
            f" {(CODES + 3) * DWELL + EDGE:g} {LOAD:g} {(CODES + 4) * DWELL:g} {LOAD:g}"
            f" {(CODES + 4) * DWELL + EDGE:g} {-LOAD:g})")
    logic = "".join(f"vf{bit} f{bit}_drv 0 {pwl(vdd, events, lambda e, b=bit: code_bits(e[2])[b])}\n"
                    f"rf{bit} f{bit}_drv f{bit} {R_LOGIC:g}\n" for bit in range(6))
    logic += f"vdir dir 0 {vdd if direction else 0}\n"
    # The filter is left out: the levels are static and its only dc load is
    # its switch leakage, some nA into an output resistance of a few ohm.
    deck = (f"* preset DAC levels, direction {direction}, {corner.name}\n"
            + bench(corner, logic, load=False) + f"iload 0 vpre {load}\n"
            + f".option method=trap\n.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(vpre) v(vmid) i(vdd)\nrun\n"
            f"wrdata preset_levels{direction}.txt v(vpre) v(vmid) i(vdd)\n.endc\n.end\n")
    ngspice.run(deck, folder, f"preset_levels{direction}")
    data = ngspice.table(folder / f"preset_levels{direction}.txt", stop=stop)

    def at(name, when):
        return float(np.interp(when, data["time"], data[name]))

    ends = [(4 + code) * DWELL - 2 * EDGE for code in range(CODES)]
    levels = [at("v(vpre)", when) for when in ends]
    supply = [-at("i(vdd)", when) for when in ends]
    rout = []
    for first in (DWELL, (CODES + 3) * DWELL):
        sourced = at("v(vpre)", first + DWELL - 2 * EDGE)
        sunk = at("v(vpre)", first + 2 * DWELL - 2 * EDGE)
        rout.append(abs(sourced - sunk) / (2 * LOAD))
    return at("v(vmid)", ends[0]), levels, supply, max(rout)


def dc_levels(corner, folder):
    levels, supply, rout = {}, {}, []
    for direction in (0, 1):
        vmid, volts, current, resistance = staircase(corner, folder, direction)
        for code in range(CODES):
            levels[(direction, code)] = volts[code]
            supply[(direction, code)] = current[code]
        rout.append(resistance)
    return vmid, levels, supply, max(rout)


def settle_events(window=WINDOW):
    # (time, direction, code) of the settling run, and its stop time
    events = [(0.0, 0, 0)]
    at = 5e-9
    for direction, code in STEPS:
        if direction != events[-1][1]:
            # At code 0 the dir change moves vpre by under 1 uV, so it can
            # come shortly before the step and leave the code-0 step before
            # it nearly the whole window.
            events.append((at - TURN, direction, 0))
        events.append((at, direction, code))
        at += window
    return events, at


def settled_early(times, window):
    """True when every settling time leaves GUARD before the shortest span of a window."""
    times = np.asarray(times, float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise ValueError(f"settling times {times} are not times")
    return bool(np.all(times <= window - TURN - GUARD))


def shorter_first(run, first, whole, early):
    """run(first), kept when early() holds for its result; otherwise run(whole).

    A first run that fails to give a result is run again with the whole span."""
    try:
        result = run(first)
        if early(result):
            return result
    except ValueError:
        pass
    return run(whole)


def settle_run(corner, folder, levels, lsb):
    # The steps first get FIRST_WINDOW each, and the run is repeated with the
    # whole WINDOW when a step settles later than GUARD before its window's
    # end, or not at all. A step longer than the limit therefore still prints
    # its time.
    return shorter_first(lambda window: settle_steps(corner, folder, levels, lsb, window),
                         FIRST_WINDOW, WINDOW,
                         lambda steps: settled_early([time for *_, time in steps], FIRST_WINDOW))


def settle_steps(corner, folder, levels, lsb, window):
    # returns (direction, from code, to code, seconds) for every step
    vdd = corner.vdd
    events, stop = settle_events(window)

    logic = ""
    for bit in range(6):
        logic += f"vf{bit} f{bit}_drv 0 {pwl(vdd, events, lambda e, b=bit: code_bits(e[2])[b])}\n"
        logic += f"rf{bit} f{bit}_drv f{bit} {R_LOGIC:g}\n"
    logic += f"vdir dir_drv 0 {pwl(vdd, events, lambda e: e[1])}\nrdir dir_drv dir {R_LOGIC:g}\n"
    deck = (f"* preset DAC steps into the filter, {corner.name}\n" + bench(corner, logic)
            + f".option method=trap\n.tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(xlf.c1top) v(vctrl) v(vpre)\nrun\n"
            "wrdata preset_settle.txt v(xlf.c1top) v(vctrl)\n.endc\n.end\n")
    name = f"preset_settle_{window * 1e9:.0f}ns"
    ngspice.run(deck.replace("preset_settle.txt", f"{name}.txt"), folder, name)
    data = ngspice.table(folder / f"{name}.txt", stop=stop)

    return step_times(data, events, levels, lsb, stop)


def step_times(data, events, levels, lsb, stop):
    """(direction, from code, to code, settling time) of every code change, within half an LSB on C1 and vctrl."""
    steps = []
    for index in range(1, len(events)):
        at, direction, code = events[index]
        previous = events[index - 1][2]
        if code == previous:
            continue
        end = events[index + 1][0] if index + 1 < len(events) else stop
        final = levels[(direction, code)]
        worst = max(settle_time(data["time"], data[node], at, end, final, lsb[direction] / 2)
                    for node in ("v(xlf.c1top)", "v(vctrl)"))
        steps.append((direction, previous, code, worst))
    return steps


def startup_run(corner, folder, level, lsb):
    # As the settling run: a shorter run first, the whole one when the filter
    # settles later than GUARD before its end
    return shorter_first(lambda stop: startup_time(corner, folder, level, lsb, stop),
                         FIRST_START, START_STOP, lambda time: time <= FIRST_START - GUARD)


def startup_time(corner, folder, level, lsb, stop):
    vdd = corner.vdd
    name = f"preset_start_{stop * 1e9:.0f}ns"
    deck = (f"* preset of an empty filter, {corner.name}\n" + bench(corner, static_logic(vdd))
            + ".ic v(xlf.c1top)=0 v(vctrl)=0 v(vpre)=0 v(xdac.snub)=0\n"
            f".option method=trap\n.tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g} uic\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(xlf.c1top) v(vctrl)\nrun\n"
            f"wrdata {name}.txt v(xlf.c1top) v(vctrl)\n.endc\n.end\n")
    ngspice.run(deck, folder, name)
    data = ngspice.table(folder / f"{name}.txt", stop=stop)
    start = float(data["time"][0])
    return max(settle_time(data["time"], data[node], start, stop, level, lsb / 2)
               for node in ("v(xlf.c1top)", "v(vctrl)"))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def measure(corner):
    folder = corner.folder
    vdd = corner.vdd
    vmid, levels, supply, rout = dc_levels(corner, folder)

    down = transfer([levels[(0, code)] for code in range(CODES)], 0)
    up = transfer([levels[(1, code)] for code in range(CODES)], 1)
    lsb = {0: down["lsb"], 1: up["lsb"]}

    steps = settle_run(corner, folder, levels, lsb)
    settle_msb = max(time for _, first, last, time in steps if {first, last} == {0, MSB})
    settle_full = max(time for _, first, last, time in steps if {first, last} == {0, FULL})
    startup = startup_run(corner, folder, levels[(0, 0)], lsb[0])

    return {
        "step_down_v": lsb[0],
        "step_up_v": lsb[1],
        "span_down_vdd": (levels[(0, 0)] - levels[(0, FULL)]) / vdd,
        "top_up_vdd": levels[(1, FULL)] / vdd,
        "zero_offset_v": levels[(0, 0)] - vmid,
        "monotonic": int(down["monotonic"] and up["monotonic"]),
        "dnl_lsb": max(down["dnl"], up["dnl"]),
        "rout_ohm": rout,
        "settle_msb_ns": settle_msb * 1e9,
        "settle_full_ns": settle_full * 1e9,
        "settle_ns": settle_msb * 1e9,
        "startup_ns": startup * 1e9,
        "power_uw": max(supply.values()) * vdd * 1e6,
    }


def main():
    corner = ngspice.corner()
    figures = measure(corner)
    ngspice.report({
        "step_down_mv": figures["step_down_v"] * 1e3,
        "step_up_mv": figures["step_up_v"] * 1e3,
        "span_down_vdd": figures["span_down_vdd"],
        "top_up_vdd": figures["top_up_vdd"],
        "zero_offset_mv": figures["zero_offset_v"] * 1e3,
        "monotonic": figures["monotonic"],
        "dnl_lsb": figures["dnl_lsb"],
        "rout_ohm": figures["rout_ohm"],
        "settle_msb_ns": figures["settle_msb_ns"],
        "settle_full_ns": figures["settle_full_ns"],
        "settle_ns": figures["settle_ns"],
        "startup_ns": figures["startup_ns"],
        "power_uw": figures["power_uw"],
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
