#!/usr/bin/env python3
# =============================================================================
# noise_sources.py    Device noise of the loop's blocks for the jitter estimate
# =============================================================================

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

import divider
import ngspice
import pump

PERIOD       = pump.PERIOD        # reference period, 312.5 MHz
REF_RATE     = 1 / PERIOD
SENSE_OHM    = 1e-3               # noiseless sense resistor in series with the held output
PER_DECADE   = 20                 # .noise points a decade for the spectra
EDGE_SPAN    = (1e3, 1e11)        # .noise range integrated for the edge jitter
EDGE_DECADE  = 10
HOLD_STEP    = 0.5e-3             # DC sweep step of a stage's held input
SLEW_SHARE   = (0.4, 0.6)         # slew read between these shares of vdd
LEVEL_TOL    = 5e-3               # held stage output within this of vdd / 2
CAUSE_WINDOW = 100e-12            # an output edge follows its input edge within this
FILTER_HOLD  = 10e6               # noiseless DC path that sets the filter's level, pole near 150 Hz
FILTER_TOL   = 2e-3
FILTER_TRIES = 4
STEP_EDGE    = 1e-12              # largest transient step where slews are read
DIVIDE_N     = 24                 # 7.5 GHz into 312.5 MHz
DIVIDE_RATE  = DIVIDE_N * REF_RATE
RING_STOP    = 3e-9
RING_READ    = 1e-9               # last part of the ring run that edges are read from
CLOCK_LOAD   = 20e-15
KELVIN       = 273.15
BOLTZMANN    = 1.380649e-23


# -----------------------------------------------------------------------------
# Noise runs and their output
# -----------------------------------------------------------------------------

def sweep_points(frequency):
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ngspice.SimulationError("frequency must be a non-empty 1-D array")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ngspice.SimulationError("frequency must be finite and positive")
    low = 10 ** math.floor(math.log10(frequency.min()))
    high = 10 ** math.ceil(math.log10(frequency.max()) + 1e-9)
    return frequency, low, high


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) from a wrdata file."""
    data = ngspice.table(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise ngspice.SimulationError(f"{path}: no frequency and onoise_spectrum columns")
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ngspice.SimulationError(f"{path}: noise density missing, not finite or not positive")
    return frequency, density


def resample(frequency, grid, psd):
    # log-log interpolation of a PSD onto the asked frequencies
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ngspice.SimulationError("asked frequencies lie outside the noise sweep")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(psd)))


def noise_deck(title, corner, body, output, source, low, high, record, first=""):
    return f"""* {title}, {corner.name}
{ngspice.includes(corner)}
{body}
{pump.SHUNT}
.control
set wr_singlescale
set wr_vecnames
{first}noise {output} {source} dec {PER_DECADE} {low:.6g} {high:.6g}
setplot noise1
wrdata {record} onoise_spectrum
.endc
.end
"""


def output_psd(corner, body, output, source, frequency, folder, name, title):
    """One-sided PSD of the output noise (V^2/Hz) at the asked frequencies."""
    frequency, low, high = sweep_points(frequency)
    folder = Path(folder)
    deck = noise_deck(title, corner, body, output, source, low, high, f"{name}.txt")
    _, cpu = ngspice.run_timed(deck, folder, name)
    grid, density = read_spectrum(folder / f"{name}.txt")
    return resample(frequency, grid, density ** 2), cpu


def printed(log, name):
    values = ngspice.measures(log)
    value = values.get(name.lower())
    if value is None or not math.isfinite(value):
        raise ngspice.SimulationError(f"{name} not printed or not finite")
    return value


# -----------------------------------------------------------------------------
# Charge pump
# -----------------------------------------------------------------------------

def overlap(t, up, dn, level, start, stop):
    """Time that up and dn are both above level, for the pulse pair in the window."""
    t = np.asarray(t, float)
    edges = []
    for wave in (up, dn):
        rises = ngspice.crossings(t, wave, level, "rise")
        falls = ngspice.crossings(t, wave, level, "fall")
        rises = rises[(rises > start) & (rises < stop)]
        if rises.size != 1:
            raise ValueError(f"{rises.size} pulses start in the window, one expected")
        falls = falls[falls > rises[0]]
        if falls.size == 0 or falls[0] > stop:
            raise ValueError("a pulse does not end inside the window")
        edges.append((rises[0], falls[0]))
    width = min(edges[0][1], edges[1][1]) - max(edges[0][0], edges[1][0])
    if width <= 0:
        raise ValueError("up and dn pulses do not overlap")
    return float(width)


def pfd_cp_deck(corner, code, vctrl, stop, probes, record):
    # ref and fb edges together, through the pump bench's drivers
    vdd = corner.vdd
    return f"""* PFD and pump at the reset overlap, {corner.name}
{ngspice.includes(corner)}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
{pump.clocks(vdd, 0.0, 0)}vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
xpfd vddp vss ref fb rst up upb dn dnb pfd
{pump.bias('', 'vddc')}{pump.rc_sources('', code, vdd)}vpark park 0 0
vc vctrl 0 {vctrl:.6g}
xcp vddc vss up upb dn dnb {pump.rc_pins('')} park ib vctrl cp
{pump.SHUNT}
.option method=trap
.tran 1p {stop:.6g} 0 {STEP_EDGE:.3g}
.control
set wr_singlescale
set wr_vecnames
save {probes}
run
wrdata {record} {probes}
.endc
.end
"""


def second_edge():
    # the reference edge read, one period after the first
    return 1e-9 + PERIOD


def on_time(corner, code, vctrl, folder):
    edge = second_edge()
    stop = edge + 0.4e-9
    _, cpu = ngspice.run_timed(pfd_cp_deck(corner, code, vctrl, stop, "v(up) v(dn)", "pfd_cp.txt"), folder, "pfd_cp")
    data = ngspice.table(Path(folder) / "pfd_cp.txt", stop=stop)
    width = overlap(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2, edge - 0.1e-9, stop)
    return width, cpu


def code_checked(code):
    try:
        pump.trim_factor(code)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None


def held_current(corner, body, node, level, frequency, folder, name, title):
    """Noise current PSD (A^2/Hz) into a source that holds node at level."""
    body += f"\nrsense {node} vhold {SENSE_OHM} noisy=0\nvc vhold 0 dc {level:.6g} ac 1"
    psd, cpu = output_psd(corner, body, f"v({node},vhold)", "vc", frequency, folder, name, title)
    return psd / SENSE_OHM ** 2, cpu


def pump_noise(corner, rc_code, vctrl, frequency):
    """Output current noise of the pump with up and dn asserted.

    The pump is fed from the reference block as in the loop, so the
    reference's own noise on ib is part of the figure."""
    vdd = corner.vdd
    folder = corner.folder / "noise" / "pump"
    code_checked(rc_code)
    body = f"""vdd vdd 0 {vdd}
vss vss 0 0
{pump.bias('')}vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vpark park 0 0
{pump.rc_sources('', rc_code, vdd)}xcp vdd vss up upb dn dnb {pump.rc_pins('')} park ib vctrl cp"""
    try:
        psd, cpu = held_current(corner, body, "vctrl", vctrl, frequency, folder, "pump_noise",
                                "pump output current noise, up and dn asserted")
        width, cpu_edge = on_time(corner, rc_code, vctrl, folder)
    except ValueError as error:
        raise ngspice.SimulationError(f"pump noise: {error}") from None
    return {"frequency": np.asarray(frequency, float), "current_psd": psd,
            "on_time_s": width, "cpu_seconds": cpu + cpu_edge}


# -----------------------------------------------------------------------------
# Loop filter
# -----------------------------------------------------------------------------

def filter_body(corner, code, vctrl):
    # vpre stands at vctrl, so that the open preset switches carry no current
    # and the noiseless resistor holds the level to within a millivolt.
    vdd = corner.vdd
    return f"""vdd vdd 0 {vdd}
vss vss 0 0
{pump.rc_sources('', code, vdd)}vcal cal_en 0 0
vpre vpre 0 {vctrl:.6g}
xlf vdd vss vctrl vpre cal_en {pump.rc_pins('')} lf
{pump.filter_nodeset('xlf', code, False, vdd)}"""


def vctrl_noise(corner, body, vctrl, frequency, folder, name="filter_noise"):
    """Open-loop noise PSD at vctrl of a filter body driven by a zero-DC current source.

    Near a nanoampere leaks from the open switches at tt, so the source
    behind the noiseless resistor is moved until vctrl sits at its level."""
    frequency, low, high = sweep_points(frequency)

    def held(source):
        return f"{body}\nrhold vctrl vset {FILTER_HOLD:g} noisy=0\nvset vset 0 {source:.6g}\niin 0 vctrl dc 0 ac 1"

    # secant steps on the source: the leakage grows with vctrl
    cpu, source, tried = 0.0, vctrl, []
    for attempt in range(FILTER_TRIES):
        deck = (f"* loop filter level, {corner.name}\n{ngspice.includes(corner)}\n{held(source)}\n{pump.SHUNT}\n"
                ".control\nop\nlet level = v(vctrl)\nprint level\n.endc\n.end\n")
        log, spent = ngspice.run_timed(deck, folder, f"{name}_level{attempt}")
        cpu += spent
        level = printed(log, "level")
        if abs(level - vctrl) <= FILTER_TOL / 4:
            break
        tried.append((source, level))
        if len(tried) < 2 or tried[-1][1] == tried[-2][1]:
            source += vctrl - level
        else:
            (s0, l0), (s1, l1) = tried[-2:]
            source = s1 + (vctrl - l1) * (s1 - s0) / (l1 - l0)
    deck_body = held(source)
    deck = noise_deck("loop filter noise at vctrl", corner, deck_body, "v(vctrl)", "iin", low, high,
                      f"{name}.txt", first="op\nlet level = v(vctrl)\nprint level\n")
    log, spent = ngspice.run_timed(deck, folder, name)
    level = printed(log, "level")
    if abs(level - vctrl) > FILTER_TOL:
        raise ngspice.SimulationError(f"filter sits at {level:.4f} V, not at {vctrl:.4f} V")
    grid, density = read_spectrum(Path(folder) / f"{name}.txt")
    return resample(frequency, grid, density ** 2), cpu + spent


def filter_noise(corner, rc_code, vctrl, frequency):
    """Noise voltage at vctrl from the filter's resistors and switches, loop open."""
    code_checked(rc_code)
    folder = corner.folder / "noise" / "filter"
    psd, cpu = vctrl_noise(corner, filter_body(corner, rc_code, vctrl), vctrl, frequency, folder)
    return {"frequency": np.asarray(frequency, float), "vctrl_psd": psd, "cpu_seconds": cpu}


def thermal_psd(resistance, c1, c2, frequency, temp):
    """4kTR of the series resistor shaped by C1 and C2 at vctrl (V^2/Hz)."""
    s = 2j * np.pi * np.asarray(frequency, float)
    gain = (1 / (s * c2)) / (resistance + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * (temp + KELVIN) * resistance * np.abs(gain) ** 2


# -----------------------------------------------------------------------------
# Flat netlists
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    rest: str


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    library, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise ngspice.SimulationError(".ends without .subckt")
            library[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return library


def element(line):
    words = line.split()
    kind = words[0][0]
    if kind == "n":
        return Element(words[0], tuple(words[1:5]), " ".join(words[5:]))
    if kind in "cr":
        return Element(words[0], tuple(words[1:3]), " ".join(words[3:]))
    return None


def flatten(lines, library, prefix="", ports=None):
    """Devices (n), capacitors (c) and resistors (r) of a deck, with hierarchical node names."""
    ports = ports or {}

    def node(name):
        if name == "0" or name in ports:
            return ports.get(name, name)
        return prefix + name

    flat = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("."):
            continue
        if words[0][0] == "x":
            pins = [w for w in words[1:] if "=" not in w]
            cell = pins.pop()
            if cell not in library:
                raise ngspice.SimulationError(f"no subckt {cell} in the netlist")
            formal, body = library[cell]
            if len(formal) != len(pins):
                raise ngspice.SimulationError(f"{words[0]}: {len(pins)} pins for {len(formal)} ports of {cell}")
            inner = {f: node(p) for f, p in zip(formal, pins)}
            flat += flatten(body, library, f"{prefix}{words[0]}.", inner)
            continue
        item = element(line)
        if item is not None:
            flat.append(Element(prefix + item.name, tuple(node(n) for n in item.nodes), item.rest))
    return flat


# -----------------------------------------------------------------------------
# Stages: one switching gate group and the devices channel-connected to its output
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stage:
    name: str
    block: str
    output: str
    edge: str                 # output edge on the path: rise or fall
    inputs: dict              # switching gate node: "hold", or "inverse" for its complement
    dynamic: bool = False     # no pull against the switching input: a precharged node


@dataclasses.dataclass
class Cut:
    stage: Stage
    members: list
    loads: list
    capacitors: list
    nodes: set                # channel-connected nodes, output included
    held: set                 # every other node the copy needs at a fixed level


def cut(stage, flat, supplies):
    devices = [e for e in flat if e.name.split(".")[-1][0] == "n"]
    nodes, frontier, members = {stage.output}, [stage.output], []
    while frontier:
        here = frontier.pop()
        for device in devices:
            drain, _, source, _ = device.nodes
            if here in (drain, source) and device not in members:
                members.append(device)
                for other in (drain, source):
                    if other not in supplies and other not in nodes:
                        nodes.add(other)
                        frontier.append(other)
    if not members:
        raise ngspice.SimulationError(f"stage {stage.name}: nothing drives {stage.output}")
    gates = {device.nodes[1] for device in members}
    missing = set(stage.inputs) - gates
    if missing:
        raise ngspice.SimulationError(f"stage {stage.name}: {' '.join(sorted(missing))} drives no gate of it")
    loads = [d for d in devices if d not in members and d.nodes[1] in nodes]
    capacitors = [e for e in flat if e.name.split(".")[-1][0] == "c" and set(e.nodes) & nodes]
    resistors = [e for e in flat if e.name.split(".")[-1][0] == "r" and set(e.nodes) & nodes]
    if resistors:
        raise ngspice.SimulationError(f"stage {stage.name}: a resistor touches the stage")
    held = set()
    for device in members:
        held |= {n for n in device.nodes if n not in nodes}
    for device in loads:
        held |= {n for i, n in enumerate(device.nodes) if i != 1}
    for capacitor in capacitors:
        held |= set(capacitor.nodes)
    held -= nodes | supplies | set(stage.inputs) | {"0"}
    return Cut(stage, members, loads, capacitors, nodes, held)


def local(node, tag):
    return f"{tag}_{node.replace('.', '_')}"


def stage_copy(part, tag, supplies, levels, hold, vdd):
    """Deck lines of one stage: its devices, its loads, its held levels.

    levels gives the level of every held node; hold is the level of the
    switching input."""
    stage = part.stage

    def name(node):
        if node == "0" or node in supplies:
            return node
        if node in stage.inputs:
            return f"{tag}_hold" if stage.inputs[node] == "hold" else f"{tag}_inverse"
        return local(node, tag)

    lines = [f"v{tag}_hold {tag}_hold 0 dc {hold:.6f} ac 1"]
    if "inverse" in stage.inputs.values():
        lines.append(f"b{tag}_inverse {tag}_inverse 0 v = {vdd} - v({tag}_hold)")
    for node in sorted(part.held):
        lines.append(f"v{local(node, tag)} {local(node, tag)} 0 {levels[node]:.6f}")
    for index, device in enumerate(part.members + part.loads):
        lines.append(f"n{tag}_{index} {' '.join(name(n) for n in device.nodes)} {device.rest}")
    for index, capacitor in enumerate(part.capacitors):
        lines.append(f"c{tag}_{index} {' '.join(name(n) for n in capacitor.nodes)} {capacitor.rest}")
    return lines


def supply_lines(supplies):
    return [f"vsupply_{node} {node} 0 {level:.6g}" for node, level in sorted(supplies.items())]


# -----------------------------------------------------------------------------
# Edge arithmetic
# -----------------------------------------------------------------------------

def slew(t, v, at, vdd, edge):
    """dV/dt (V/s) of the edge through the instant at, read between 40 and 60 % of vdd."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    low, high = (share * vdd for share in SLEW_SHARE)
    first, last = (low, high) if edge == "rise" else (high, low)
    before = ngspice.crossings(t, v, first, edge)
    after = ngspice.crossings(t, v, last, edge)
    before, after = before[before <= at], after[after >= at]
    if before.size == 0 or after.size == 0:
        raise ValueError(f"no {edge} edge through {at * 1e12:.1f} ps")
    span = after[0] - before[-1]
    if not span > 0 or span > CAUSE_WINDOW:
        raise ValueError(f"edge through {at * 1e12:.1f} ps is not one clean {edge}")
    return float((high - low) / span)


def edge_jitter_of(vrms, rate):
    """Timing jitter (s) of one stage: its rms output noise over its slew."""
    if not (math.isfinite(vrms) and vrms > 0):
        raise ValueError(f"rms noise {vrms} is not positive")
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"slew {rate} is not positive")
    return vrms / rate


def root_sum(values):
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("no stage jitter, or one not finite")
    return float(np.sqrt(np.sum(values ** 2)))


def trace(t, waves, path, level, end_before):
    """Mid-rail instant of each stage's edge on one path, traced back from its last stage.

    path is a list of (node, edge); the last stage's latest edge before
    end_before is taken, and each earlier stage's edge is the latest one
    before the next stage's, within CAUSE_WINDOW."""
    times = {}
    later = end_before
    for position, (node, edge) in enumerate(reversed(path)):
        found = ngspice.crossings(t, waves[node], level, edge)
        found = found[found < later]
        if found.size == 0:
            raise ValueError(f"no {edge} edge of {node} before {later * 1e9:.3f} ns")
        if position and later - found[-1] > CAUSE_WINDOW:
            raise ValueError(f"{node} has no {edge} edge within {CAUSE_WINDOW * 1e12:.0f} ps before its next stage")
        times[node] = later = float(found[-1])
    return times


def level_at(sweep, output, vdd):
    """Held input level that sets the stage output to vdd / 2, from a DC sweep."""
    sweep, output = np.asarray(sweep, float), np.asarray(output, float)
    middle = vdd / 2
    above = output >= middle
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise ValueError(f"the output crosses mid-rail {index.size} times over the sweep")
    k = index[0]
    return float(sweep[k] + (middle - output[k]) * (sweep[k + 1] - sweep[k]) / (output[k + 1] - output[k]))


# -----------------------------------------------------------------------------
# Transients with real edges
# -----------------------------------------------------------------------------

STAGES = (
    # reference path inside the core: the PFD's ref input gate
    Stage("ref_input", "reference", "xpfd.set_up", "fall", {"ref": "hold"}, dynamic=True),
    Stage("up", "pfd", "up", "rise", {"xpfd.set_up": "hold"}),
    Stage("fb_input", "pfd", "xpfd.set_dn", "fall", {"fb": "hold"}, dynamic=True),
    Stage("dn", "pfd", "dn", "rise", {"xpfd.set_dn": "hold"}),
    # the pump's switch drivers after up and dn, with the PFD's dnb inverter before gd
    Stage("dnb", "pump_switch", "dnb", "fall", {"dn": "hold"}),
    Stage("pump_gu", "pump_switch", "xcp.gu", "fall", {"up": "hold"}),
    Stage("pump_gd", "pump_switch", "xcp.gd", "rise", {"dnb": "hold"}),
    # ck to the retimed fb: prescaler flop, its output inverters, the swallow's retiming flop
    Stage("prescaler_y2", "divider", "xpre.y2", "fall", {"ck": "hold"}),
    Stage("prescaler_q2", "divider", "xpre.q2", "rise", {"xpre.y2": "hold"}),
    Stage("prescaler_q2b", "divider", "xpre.q2b", "fall", {"xpre.q2": "hold"}),
    Stage("pck", "divider", "pck", "rise", {"xpre.q2b": "hold"}),
    Stage("retime_s3", "divider", "xsw.s3", "rise", {"pck": "hold", "xsw.pckb": "inverse"}),
    Stage("retime_q3", "divider", "xsw.q3", "fall", {"xsw.s3": "hold"}),
    Stage("fb", "divider", "fb", "rise", {"xsw.q3": "hold"}),
    Stage("lvlrest_x1", "lvlrest", "xlr.x1", "rise", {"osc": "hold"}),
    Stage("lvlrest_x2", "lvlrest", "xlr.x2", "fall", {"xlr.x1": "hold"}),
    Stage("ck", "lvlrest", "ck", "rise", {"xlr.x2": "hold"}),
    Stage("outbuf_b1", "outbuf", "xob.b1", "fall", {"ck": "hold"}),
    Stage("outbuf_b2", "outbuf", "xob.b2", "rise", {"xob.b1": "hold"}),
    Stage("outbuf_b3", "outbuf", "xob.b3", "fall", {"xob.b2": "hold"}),
    Stage("clk_out", "outbuf", "clk_out", "rise", {"xob.b3": "hold"}),
)

BLOCKS = ("pfd", "divider", "reference", "pump_switch", "lvlrest", "outbuf")

PATHS = {
    "pfd": (("ref_input", "up", "pump_gu"), ("fb_input", "dn", "dnb", "pump_gd")),
    "divider": (("prescaler_y2", "prescaler_q2", "prescaler_q2b", "pck", "retime_s3", "retime_q3", "fb"),),
    "ring": (("lvlrest_x1", "lvlrest_x2", "ck", "outbuf_b1", "outbuf_b2", "outbuf_b3", "clk_out"),),
}


def pfd_transient(corner, vctrl, probes, folder):
    stop = second_edge() + 0.4e-9
    deck = pfd_cp_deck(corner, pump.TRIM_NOMINAL, vctrl, stop, probes, "edges.txt")
    supplies = {"vddp": corner.vdd, "vddc": corner.vdd, "vdds": corner.vdd, "vss": 0.0}
    return deck, stop, supplies, second_edge() + 0.3e-9


def divider_transient(corner, vreg, probes, folder):
    # the divider bench's input: a pulse through a copy of the ring's output stage and the level restore
    vdd = corner.vdd
    period = 1 / DIVIDE_RATE
    program, swallow = divider.codes(DIVIDE_N)
    bits = [(program >> i) & 1 for i in range(3)] + [(swallow >> i) & 1 for i in range(3)]
    codes = "\n".join(f"v{name} {name} 0 {bit * vdd}" for name, bit in zip(("p0", "p1", "p2", "s0", "s1", "s2"), bits))
    release = divider.RESET_CKS * period + 0.37 * period
    stop = release + (DIVIDE_N + 8) * period
    edge = divider.EDGE * period
    deck = f"""* divider N = {DIVIDE_N} at {DIVIDE_RATE / 1e9:.4g} GHz, {corner.name}
{ngspice.includes(corner)}.option method=trap
vdd vdd 0 {vdd}
vreg vreg 0 {vreg:.6f}
vnode node 0 pulse({vreg:.6f} 0 0 {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})
Nro1 osc node vreg vreg pmos_lvt nfin=16 l=20n
Nro2 osc node 0 0 nmos_lvt nfin=16 l=20n
xlr vdd 0 vreg osc ck lvlrest
xob vdd 0 ck clk_out outbuf
cout clk_out 0 {CLOCK_LOAD:g}
vrst rstr 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 20e-12:.6e} 0)
Nr1 rst1 rstr vdd vdd pmos_lvt nfin=1 l=20n
Nr2 rst1 rstr 0 0 nmos_lvt nfin=1 l=20n
Nr3 rst rst1 vdd vdd pmos_lvt nfin=2 l=20n
Nr4 rst rst1 0 0 nmos_lvt nfin=2 l=20n
{codes}
xpre vdd 0 ck mc rst pck prescaler
xsw vdd 0 pck p0 p1 p2 s0 s1 s2 rst mc fb swallow
Nl1 lp fb vdd vdd pmos_lvt nfin=2 l=20n
Nl2 ln fb 0 0 nmos_lvt nfin=3 l=20n
Nl3 li fb vdd vdd pmos_lvt nfin=2 l=20n
Nl4 li fb 0 0 nmos_lvt nfin=2 l=20n
cl1 lp vdd 0.1f
cl2 ln 0 0.1f
cl3 li 0 0.2f
clg fb 0 {divider.LOGIC_PIN:g}
.tran {STEP_EDGE:.3g} {stop:.6e} 0 {STEP_EDGE:.3g} uic
.control
set wr_singlescale
set wr_vecnames
save {probes}
run
wrdata edges.txt {probes}
.endc
.end
"""
    supplies = {"vdd": vdd, "vreg": vreg}
    return deck, stop, supplies, stop


def ring_transient(corner, band, vctrl, probes, folder):
    # The ring starts as in the oscillator bench: one node held low at the
    # operating point by source stepping, and a start-up current that carries
    # the held ring's excess for 10 ps. The prescaler's dynamic nodes start
    # at zero as in the divider bench; at ss_cold its floating nodes otherwise
    # left the operating point not a number.
    vdd = corner.vdd
    ports, body = subckts(Path(corner.netlist).read_text())["prescaler"]
    inner = sorted({n for line in body if (e := element(line)) for n in e.nodes} - set(ports) - {"0"})
    start = " ".join(["v(xring.n1)=0.05"] + [f"v(xpre.{node})=0" for node in inner])
    bits = "\n".join(f"vb{i} b{i} 0 {((band >> i) & 1) * vdd}" for i in range(4))
    deck = f"""* ring, level restore and output buffer, band {band}, vctrl {vctrl:.4f} V, {corner.name}
{ngspice.includes(corner)}
vldo vdd_ldo 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0
{bits}
vc vctrl 0 {vctrl:.6f}
xiref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
xldo vdd_ldo vss vctrl vmid vb ib_ldo vreg ldo
vload vreg vload 0
xring vload vss b0 b1 b2 b3 osc ring
xlr vdd vss vload osc ck lvlrest
xob vdd vss ck clk_out outbuf
cout clk_out 0 {CLOCK_LOAD:g}
vmc mc 0 0
vrst rst 0 {vdd}
xpre vdd vss ck mc rst pck prescaler
bstart vss vreg i = 0.43 * i(vload) * max(0, 1 - time / 10p)
nd_cp ib_cp ib_cp vss vss nmos_lvt nfin=2 l=20n
nd_pre ib_pre ib_pre vss vss nmos_lvt nfin=2 l=20n
nd_mpm ib_mpm ib_mpm vss vss nmos_lvt nfin=2 l=20n
nd_mpr ib_mpr ib_mpr vss vss nmos_lvt nfin=2 l=20n
.ic {start}
.option method=trap rshunt=1e12 gminsteps=0
.tran {STEP_EDGE:.3g} {RING_STOP:.6e} 0 {STEP_EDGE:.3g}
.control
set wr_singlescale
set wr_vecnames
save {probes} v(vreg)
run
wrdata edges.txt {probes} v(vreg)
.endc
.end
"""
    supplies = {"vdd": vdd, "vdd_ldo": vdd, "vss": 0.0}
    return deck, RING_STOP, supplies, RING_STOP


def probe_list(nodes):
    return " ".join(f"v({node})" for node in sorted(nodes))


def read_edges(corner, builder, stages, paths, folder, name, **settings):
    """Cut every stage from the transient deck, run it, and read each stage's
    slew and held levels at its edge."""
    # a first deck, without probes, gives the netlist the stages are cut from
    library = subckts(Path(corner.netlist).read_text())
    deck, stop, supplies, end = builder(corner, probes="v(0)", folder=folder, **settings)
    flat = flatten(logical_lines(deck.split(".control")[0]), library)
    cuts = {s.name: cut(s, flat, set(supplies) | {"0"}) for s in stages}
    nodes = set()
    for part in cuts.values():
        nodes |= part.held | {part.stage.output} | set(part.stage.inputs)
    deck, stop, supplies, end = builder(corner, probes=probe_list(nodes), folder=folder, **settings)
    _, cpu = ngspice.run_timed(deck, folder, name)
    data = ngspice.table(Path(folder) / "edges.txt", stop=stop)
    t = data["time"]
    waves = {node: data[f"v({node})"] for node in nodes}
    vdd = corner.vdd
    found = {}
    for path in paths:
        times = trace(t, {s: waves[cuts[s].stage.output] for s in path},
                      [(s, cuts[s].stage.edge) for s in path], vdd / 2, end)
        for stage_name, at in times.items():
            part = cuts[stage_name]
            found[stage_name] = {
                "at": at,
                "slew": slew(t, waves[part.stage.output], at, vdd, part.stage.edge),
                "levels": {node: float(np.interp(at, t, waves[node])) for node in part.held},
                "input": float(np.interp(at, t, waves[next(iter(part.stage.inputs))])),
            }
    return cuts, found, supplies, data, cpu


# A load device that conducts between two held levels (the pump's 16-fin
# down switch under gd) left its thermal node singular, and at ss_cold the
# first sweep point of gd came out at -2400 V. A 1 Tohm shunt on every node
# resolves it; its noise current is four orders below any device's. One deck
# a stage, because with every stage of a block in one deck the same sweep
# diverged even with the shunt.
STAGE_OPTIONS = pump.SHUNT + " rshunt=1e12"


def stage_noise(corner, part, found, supplies, folder):
    """Noise of one stage at mid-rail.

    A static stage gives its held input level and its integrated output
    noise (V rms). A dynamic stage, whose output has no pull against its
    switching input, is held at mid-rail through the sense resistor with its
    input at the transient's level, and gives its output current (A) and the
    PSD of its noise current (A^2/Hz)."""
    vdd = corner.vdd
    stage = part.stage
    tag = "s"
    out = local(stage.output, tag)

    def deck(hold, control):
        body = supply_lines(supplies) + stage_copy(part, tag, supplies, found["levels"], hold, vdd)
        if stage.dynamic:
            body += [f"r{tag}_sense {out} {tag}_mid {SENSE_OHM} noisy=0", f"v{tag}_mid {tag}_mid 0 dc {vdd / 2} ac 1"]
        return "\n".join([f"* {stage.name} stage noise at mid-rail, {corner.name}", ngspice.includes(corner)] + body
                         + [STAGE_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
                         + control + [".endc", ".end"]) + "\n"

    cpu = 0.0
    span = f"dec {EDGE_DECADE} {EDGE_SPAN[0]:g} {EDGE_SPAN[1]:g}"
    if stage.dynamic:
        hold = found["input"]
        control = ["op", f"let current = i(v{tag}_mid)", "print current",
                   f"noise v({out},{tag}_mid) v{tag}_mid {span}", "setplot noise1",
                   f"wrdata {stage.name}_noise.txt onoise_spectrum"]
    else:
        _, cpu = ngspice.run_timed(deck(0.0, [f"dc v{tag}_hold 0 {vdd} {HOLD_STEP}", f"wrdata {stage.name}_sweep.txt v({out})"]),
                                   folder, f"{stage.name}_sweep")
        data = ngspice.table(Path(folder) / f"{stage.name}_sweep.txt")
        try:
            hold = level_at(data["v-sweep"], data[f"v({out})"], vdd)
        except ValueError as error:
            raise ngspice.SimulationError(f"stage {stage.name}: {error}") from None
        control = ["op", f"let level = v({out})", "print level",
                   f"noise v({out}) v{tag}_hold {span}", "let vrms = onoise_total", "print vrms"]
    log, spent = ngspice.run_timed(deck(hold, control), folder, f"{stage.name}_noise")
    cpu += spent

    if stage.dynamic:
        frequency, density = read_spectrum(Path(folder) / f"{stage.name}_noise.txt")
        return {"hold": hold, "current": abs(printed(log, "current")), "frequency": frequency,
                "current_psd": (density / SENSE_OHM) ** 2}, cpu
    level = printed(log, "level")
    if abs(level - vdd / 2) > LEVEL_TOL:
        raise ngspice.SimulationError(f"stage {stage.name}: output held at {level:.4f} V, not mid-rail")
    return {"hold": hold, "vrms": printed(log, "vrms")}, cpu


def window_charge(frequency, psd, duration):
    """rms charge (C) of a noise current (one-sided PSD, A^2/Hz) integrated over duration.

    The PSD is weighted by |sin(pi f T) / (pi f)|^2 on a fine log grid; above
    the last point it is taken as white, whose weighted tail is
    S / (2 pi^2 f_max)."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and PSD must match, two points or more")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("PSD not finite or frequency not rising")
    if not (math.isfinite(duration) and duration > 0):
        raise ValueError(f"duration {duration} is not positive")
    fine = np.geomspace(frequency[0], frequency[-1], 200000)
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    weight = (np.sin(np.pi * fine * duration) / (np.pi * fine)) ** 2
    total = np.trapezoid(density * weight, fine) + psd[-1] / (2 * np.pi ** 2 * frequency[-1])
    return float(np.sqrt(total))


def dynamic_jitter(current, frequency, psd, rate, vdd):
    """Timing jitter (s) of a node discharged by a noisy current.

    The discharge is taken as a ramp from the rail to mid-rail at the slew
    read at the crossing, so it lasts vdd / 2 / slew."""
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"stage current {current} is not positive")
    if not (math.isfinite(rate) and rate > 0):
        raise ValueError(f"slew {rate} is not positive")
    return window_charge(frequency, psd, vdd / 2 / rate) / current


def edge_jitter(corner, band, vctrl):
    """rms timing jitter per edge (s) of the PFD, divider, reference path,
    level restore and output buffer.

    A first-order estimate: each inverting stage on the edge's path is held
    at the input level that puts its output at mid-rail, loaded as in its
    block, and its output noise integrated from 1 kHz to 100 GHz is divided
    by the slew of that node at its mid-rail crossing in a transient with
    real edges. A block's jitter is the root sum of squares over its stages.
    The reference source is outside the IP and is not counted."""
    if int(band) != band or not 0 <= band <= 15:
        raise ngspice.SimulationError(f"band {band} outside 0 to 15")
    base = corner.folder / "noise"
    cpu = 0.0
    by_name = {s.name: s for s in STAGES}
    try:
        groups = {}
        ring_stages = [by_name[n] for n in PATHS["ring"][0]]
        cuts, found, supplies, data, spent = read_edges(
            corner, ring_transient, ring_stages, PATHS["ring"], base / "ring", "ring_edges", band=band, vctrl=vctrl)
        cpu += spent
        t = data["time"]
        rises = ngspice.crossings(t, data["v(ck)"], corner.vdd / 2, "rise")
        rises = rises[rises > RING_STOP - RING_READ]
        if rises.size < 3:
            raise ValueError(f"{rises.size} ck edges in the last {RING_READ * 1e9:g} ns")
        output_rate = float((rises.size - 1) / (rises[-1] - rises[0]))
        keep = t > RING_STOP - RING_READ
        vreg = float(np.mean(data["v(vreg)"][keep]))
        groups["ring"] = (cuts, found, supplies)

        divider_stages = [by_name[n] for n in PATHS["divider"][0]]
        cuts, found, supplies, _, spent = read_edges(
            corner, divider_transient, divider_stages, PATHS["divider"], base / "divider", "divider_edges", vreg=vreg)
        cpu += spent
        groups["divider"] = (cuts, found, supplies)

        pfd_stages = [by_name[n] for path in PATHS["pfd"] for n in path]
        cuts, found, supplies, _, spent = read_edges(
            corner, pfd_transient, pfd_stages, PATHS["pfd"], base / "pfd", "pfd_edges", vctrl=vctrl)
        cpu += spent
        groups["pfd"] = (cuts, found, supplies)

        stages = {}
        for group, (cuts, found, supplies) in groups.items():
            for stage, part in cuts.items():
                values, spent = stage_noise(corner, part, found[stage], supplies, base / group / "stages")
                cpu += spent
                rate = found[stage]["slew"]
                if cuts[stage].stage.dynamic:
                    jitter = dynamic_jitter(values["current"], values["frequency"], values["current_psd"],
                                            rate, corner.vdd)
                    values["vrms"] = jitter * rate
                else:
                    jitter = edge_jitter_of(values["vrms"], rate)
                stages[stage] = {"block": cuts[stage].stage.block, "node": cuts[stage].stage.output,
                                 "edge": cuts[stage].stage.edge, "dynamic": cuts[stage].stage.dynamic,
                                 "hold_v": values["hold"], "vrms_v": values["vrms"],
                                 "slew_v_per_s": rate, "jitter_s": jitter}
        blocks = {}
        for block in BLOCKS:
            blocks[block] = root_sum(s["jitter_s"] for s in stages.values() if s["block"] == block)
    except ValueError as error:
        raise ngspice.SimulationError(f"edge jitter: {error}") from None
    rates = {"pfd": REF_RATE, "divider": REF_RATE, "reference": REF_RATE, "pump_switch": REF_RATE,
             "lvlrest": output_rate, "outbuf": output_rate}
    return blocks | {"stages": stages, "rate": rates, "cpu_seconds": cpu}


# -----------------------------------------------------------------------------
# Main: figures of one corner by hand
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="device noise of the loop's blocks")
    parser.add_argument("--code", type=int, default=pump.TRIM_NOMINAL)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    arguments = parser.parse_args()
    corner = ngspice.corner()
    points = np.array([1e6, 1e8])
    pumped = pump_noise(corner, arguments.code, arguments.vctrl, points)
    filtered = filter_noise(corner, arguments.code, arguments.vctrl, points[:1])
    edges = edge_jitter(corner, arguments.band, arguments.vctrl)
    figures = {"pump_psd_1mhz_a2_hz": pumped["current_psd"][0], "pump_psd_100mhz_a2_hz": pumped["current_psd"][1],
               "pump_on_time_ps": pumped["on_time_s"] * 1e12, "filter_psd_1mhz_v2_hz": filtered["vctrl_psd"][0]}
    for stage, values in edges["stages"].items():
        print(f"# {stage:14s} {values['block']:9s} vrms {values['vrms_v'] * 1e3:7.3f} mV  "
              f"slew {values['slew_v_per_s'] * 1e-12 * 1e3:6.1f} mV/ps  jitter {values['jitter_s'] * 1e15:6.1f} fs")
    for block in BLOCKS:
        figures[f"{block}_jitter_fs"] = edges[block] * 1e15
    figures["output_rate_ghz"] = edges["rate"]["lvlrest"] / 1e9
    figures["cpu_seconds"] = pumped["cpu_seconds"] + filtered["cpu_seconds"] + edges["cpu_seconds"]
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"noise sources: {error}", file=sys.stderr)
        sys.exit(1)
