#!/usr/bin/env python3
# =============================================================================
# pump.py    PFD, charge pump and loop filter bench
# =============================================================================

import sys

import numpy as np

import ngspice

PERIOD      = 3.2e-9          # reference period, 312.5 MHz
WINDOW      = (0.2, 0.8)      # control window, share of vdd
CODES       = (0, 15)         # rc codes measured beside the trimmed one
STEP_K      = 1.0575          # rc trim factor k = K_MIN * STEP_K ** code
K_MIN       = 0.64
ICP_DESIGN  = 40e-6           # Icp, R and C1 as designed, at k = 1
R_DESIGN    = 1.2e3
C1_DESIGN   = 102e-12
OFFSETS_PS  = (1, 2, 5)       # phase offsets for the dead zone, both signs
STEPS_PS    = (-300, -200, -100, -50, 0, 50, 100, 200, 300)   # fb offsets for the linearity
STEPS_WARM  = 1               # periods at a block's first offset before the first one read
PRESET_OPEN = 0.3e-9          # the filter's preset switch opens, before the first ref edge
STORED_SHARE = 0.03           # C1 and C2 charge against the meter's: 3 % of the period's charge
STORED_FLOOR = 0.15e-15       #   plus 0.15 fC
SETTLE_TOL  = 1e-3            # C1 within 1 mV
RESISTOR_DV = 10e-3           # drop forced across the filter resistor
LEAK_STEPS  = 4               # sweep points each side of vmid for leakage
UNPARK_WAIT = 10e-9           # up and down currents must agree this soon after unpark
UNPARK_LATE = 50e-12          # feedback lag at the first pair after unpark
MAX_STEP    = 4e-12           # largest transient step; the PFD pulses are near 40 ps
RUN_TAIL    = 0.1e-9          # time run past the last instant read
MEASURE_POINTS = 7            # vctrl points across the window for measure()
TRIM_NOMINAL = 8              # k = 1.001, the code at nominal passives


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def window_mask(x, low, high):
    x = np.asarray(x, float)
    mask = (x >= low - 1e-9) & (x <= high + 1e-9)
    if not mask.any():
        raise ValueError(f"no point between {low} and {high}")
    return mask


def mismatch_pct(vctrl, both, down, low, high):
    # both: output current with up and dn on; down: output current with dn alone
    vctrl, both, down = (np.asarray(a, float) for a in (vctrl, both, down))
    if not vctrl.shape == both.shape == down.shape:
        raise ValueError("sweep arrays differ in length")
    mask = window_mask(vctrl, low, high)
    if not np.all(np.isfinite(both[mask])) or not np.all(np.isfinite(down[mask])):
        raise ValueError("non-finite current in the sweep")
    if np.any(np.abs(down[mask]) < 1e-9):
        raise ValueError("no down current to compare with")
    return float(np.max(np.abs(both[mask]) / np.abs(down[mask])) * 100)


def value_at(x, y, at):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or not x[0] <= at <= x[-1]:
        raise ValueError(f"{at} outside the sweep")
    return float(np.interp(at, x, y))


def pulse_widths(t, v, level):
    rises = ngspice.crossings(t, v, level, "rise")
    falls = ngspice.crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


def reset_width(t, up, dn, level, start, stop):
    """Mean width of the last up and the last down pulse between start and stop."""
    t = np.asarray(t, float)
    if not inside_record(t, start, stop):
        raise ValueError("reset window outside the record")
    inside = (t > start) & (t < stop)
    widths = [pulse_widths(t[inside], np.asarray(wave, float)[inside], level)[-1] for wave in (up, dn)]
    return float(sum(widths) / 2)


def inside_record(t, start, stop):
    slack = 1e-6 * (t[-1] - t[0])
    return t[0] - slack <= start < stop <= t[-1] + slack


def stale_pulses(t, up, dn, level, release, edge):
    # pulses that start after the restart is released and before the next ref edge
    t = np.asarray(t, float)
    if not inside_record(t, release, edge):
        raise ValueError("restart window outside the record")
    count = 0
    for wave in (up, dn):
        rises = ngspice.crossings(t, wave, level, "rise")
        count += int(np.sum((rises > release) & (rises < edge)))
    if not np.any(ngspice.crossings(t, up, level, "rise") > edge):
        raise ValueError("no up pulse after the restart")
    return count


def charge(t, i, start, stop):
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.shape != i.shape or t.size < 2:
        raise ValueError("time and current arrays must match")
    if not inside_record(t, start, stop):
        raise ValueError(f"window {start:.3g} to {stop:.3g} s outside the record")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    cs = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((cs[1:] + cs[:-1]) * np.diff(ts)) / 2)


def stored_charge(t, levels, capacitances, start, stop):
    # charge gained by the filter over the window: each capacitor's value times
    # the change of its node voltage
    t = np.asarray(t, float)
    if len(levels) != len(capacitances) or len(levels) == 0:
        raise ValueError("one node voltage a capacitor")
    if not inside_record(t, start, stop):
        raise ValueError(f"window {start:.3g} to {stop:.3g} s outside the record")
    total = 0.0
    for level, capacitance in zip(levels, capacitances):
        level = np.asarray(level, float)
        if level.shape != t.shape or not np.all(np.isfinite(level)):
            raise ValueError("node voltage garbled or not on the time axis")
        if not np.isfinite(capacitance) or capacitance <= 0:
            raise ValueError(f"capacitance {capacitance} is not positive")
        total += capacitance * (np.interp(stop, t, level) - np.interp(start, t, level))
    return float(total)


def dead_zone(offsets, early, late, zero, icp):
    # early[k]: net charge with ref ahead by offsets[k] (must pump up); late: ref behind.
    # An offset counts when the change from the zero-offset charge has the right sign
    # and at least half the ideal icp * offset.
    offsets = np.asarray(offsets, float)
    early, late = np.asarray(early, float), np.asarray(late, float)
    if not offsets.shape == early.shape == late.shape or offsets.size == 0:
        raise ValueError("offsets and charges differ in length")
    if icp <= 0 or not np.isfinite([zero, icp]).all():
        raise ValueError("pump current must be positive")
    order = np.argsort(offsets)
    offsets, early, late = offsets[order], early[order], late[order]
    good = ((early - zero) > 0.5 * icp * offsets) & ((late - zero) < -0.5 * icp * offsets)
    if not good[-1]:
        raise ValueError("dead zone exceeds the largest offset tried")
    first = offsets.size - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return float(offsets[first])


def incremental_currents(offsets, charges):
    # charge difference over offset difference between consecutive offsets
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or offsets.size < 2:
        raise ValueError("offsets and charges must match, two or more")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise ValueError("non-finite offset or charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets repeat")
    return np.diff(charges) / np.diff(offsets)


def linearity_pct(offsets, charges, current, side):
    # Largest deviation of the incremental current from the DC leg current, in
    # %, over the offsets of one side (up: ref ahead, offset >= 0; down: <= 0).
    if side not in ("up", "down"):
        raise ValueError(f"no side {side}")
    if not np.isfinite(current) or current <= 0:
        raise ValueError("DC leg current must be positive")
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.shape != charges.shape:
        raise ValueError("offsets and charges differ in length")
    inside = offsets >= 0 if side == "up" else offsets <= 0
    if not np.any(offsets[inside] != 0):
        raise ValueError(f"no {side} offset")
    incremental = incremental_currents(offsets[inside], charges[inside])
    return float(np.max(np.abs(incremental / current - 1)) * 100)


def fundamental(t, v, start, period):
    # amplitude at 1/period over one period, with the straight-line drift removed
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not inside_record(t, start, start + period):
        raise ValueError("period outside the record")
    grid = start + period * (np.arange(1024) + 0.5) / 1024
    wave = np.interp(grid, t, v)
    ends = np.interp([start, start + period], t, v)
    wave -= ends[0] + (ends[1] - ends[0]) * (grid - start) / period
    return float(2 * abs(np.mean(wave * np.exp(-2j * np.pi * (grid - start) / period))))


def trim_factor(code):
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"rc code {code} outside 0 to 15")
    return K_MIN * STEP_K ** code


def best_code(codes, errors):
    # code whose relative error is nearest zero; the lower code wins a tie
    codes, errors = np.asarray(codes, int), np.asarray(errors, float)
    if codes.size == 0 or codes.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise ValueError("codes and errors must match and be finite")
    order = np.lexsort((codes, np.abs(errors)))
    return int(codes[order[0]])


def period_means(t, i, start, period, count):
    # mean of i over each of count periods from start
    t, i = np.asarray(t, float), np.asarray(i, float)
    if count < 1:
        raise ValueError("no period asked for")
    return np.array([charge(t, i, start + k * period, start + (k + 1) * period) / period for k in range(count)])


def unpark_mismatch(t, up, down, release, wait, period):
    # Up and down leg currents averaged over each reference period after the
    # release. Returns the first period's mismatch and the worst of the periods
    # that start wait or later after it, both in %.
    t = np.asarray(t, float)
    count = int(np.floor((t[-1] - release) / period + 1e-6))
    late = int(np.ceil(wait / period - 1e-6))
    if count <= late:
        raise ValueError("record ends before the settled periods")
    up_mean = np.abs(period_means(t, up, release, period, count))
    down_mean = np.abs(period_means(t, down, release, period, count))
    if np.any(down_mean < 1e-9):
        raise ValueError("no down current")
    mismatch = (up_mean - down_mean) / down_mean * 100
    return float(mismatch[0]), float(np.max(np.abs(mismatch[late:])))


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

# The filter inverters against the large switch gates and the idle pump at
# ss_cold have nodes in deep weak inversion. A lower gmin, more Newton
# iterations and node sets for the logic inside the filter let their operating
# points converge. A 1 Tohm shunt on every node, used before, made the
# operating point of the pump, PFD and filter together fail at ss_cold, and
# node sets inside the pump made the first Newton step singular, so neither is
# used.
SHUNT = ".option gmin=1e-14 itl1=1000 itl2=1000"


def logic(name, node, high, vdd):
    return f"v{name} {node} 0 {vdd if high else 0}\n"


def rc_sources(tag, code, vdd):
    return "".join(logic(f"{tag}rc{bit}", f"{tag}rc{bit}", code >> bit & 1, vdd) for bit in range(4))


def rc_pins(tag):
    return " ".join(f"{tag}rc{bit}" for bit in range(4))


def bias(tag, supply="vdd"):
    # the reference block feeds the pump; its other outputs stay open
    return (f"xiref{tag} {supply} vss {tag}ib {tag}ib_ldo {tag}ib_pre {tag}ib_mpm {tag}ib_mpr "
            f"{tag}vmid {tag}vb iref\n")


def nodeset(instance, levels, vdd):
    return ".nodeset " + " ".join(f"v({instance}.{node})={vdd if high else 0}" for node, high in levels.items())


def filter_nodeset(instance, code, cal_en, vdd):
    levels = {f"rc{bit}_b": not code >> bit & 1 for bit in range(4)}
    levels.update({f"lo{m}": code & 3 == m for m in range(4)})
    levels.update({f"hi{m}": code >> 2 == m for m in range(4)})
    levels.update({f"hi{m}_b": code >> 2 != m for m in range(4)})
    for leg in range(1, 16):
        levels[f"sx{leg}"] = levels[f"sel{leg}"] = leg == code
        levels[f"sel{leg}_b"] = leg != code
    levels.update(cal_n=not cal_en, cal_t=cal_en, cal_b=not cal_en)
    return nodeset(instance, levels, vdd)


def control(tag, node, points, vdd):
    # a logic level through 1 kohm with 30 ps edges, as from a register
    text = " ".join(f"{at:.6g} {vdd if high else 0}" for at, high in points)
    return f"v{tag} {node}s 0 pwl({text})\nr{tag} {node}s {node} 1k\n"


# -----------------------------------------------------------------------------
# Pump DC: currents and mismatch over the control window
# -----------------------------------------------------------------------------

def pump_dc(corner, folder, codes, points=31, name="pump_dc"):
    vdd = corner.vdd
    low, high = (share * vdd for share in WINDOW)
    lines = [f"* pump up/dn mismatch and current, {corner.name}", ngspice.includes(corner),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vc vctrl 0 {vdd / 2}"]
    tags = []
    for code in codes:
        for mode, up in (("both", 1), ("down", 0)):
            tag = f"{mode}{code}"
            lines += [bias(tag).rstrip(), f"vm{tag} vctrl {tag}out 0",
                      logic(f"{tag}up", f"{tag}up", up, vdd) + logic(f"{tag}upb", f"{tag}upb", not up, vdd)
                      + logic(f"{tag}dn", f"{tag}dn", 1, vdd) + logic(f"{tag}dnb", f"{tag}dnb", 0, vdd)
                      + logic(f"{tag}park", f"{tag}park", 0, vdd) + rc_sources(tag, code, vdd),
                      f"x{tag} vdd vss {tag}up {tag}upb {tag}dn {tag}dnb {rc_pins(tag)} "
                      f"{tag}park {tag}ib {tag}out cp"]
            tags.append(tag)
    step = (high - low) / (points - 1)
    probes = " ".join(f"i(vm{tag})" for tag in tags)
    lines += [SHUNT, ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vc {low} {high + step / 2} {step}", f"wrdata {name}.txt {probes}", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, name)
    data = ngspice.table(folder / f"{name}.txt")
    vctrl = data["v-sweep"]
    results = {}
    for code in codes:
        # ammeter current flows from vctrl into the pump: the pump output is its negative
        both = -data[f"i(vmboth{code})"]
        down = data[f"i(vmdown{code})"]
        idn = value_at(vctrl, down, vdd / 2)
        results[code] = {"up": idn + value_at(vctrl, both, vdd / 2), "down": idn,
                         "mismatch": mismatch_pct(vctrl, both, down, low, high),
                         "sweep": (vctrl, down + both, down)}
    return results


# -----------------------------------------------------------------------------
# Filter resistance
# -----------------------------------------------------------------------------

def filter_resistance(corner, folder, codes, sweep=True, name="lf_dc"):
    # Each code is forced at +DV and at -DV across the filter resistor, and R is
    # taken from the difference of the currents, so that the open preset
    # switches' leakage into vctrl cancels.
    vdd = corner.vdd
    low, high = (share * vdd for share in WINDOW)
    lines = [f"* filter resistor, {corner.name}", ngspice.includes(corner),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vs sweep 0 {vdd / 2}", "vcal cal_en 0 0", f"vp vpre 0 {vdd / 2}"]
    for code in codes:
        lines.append(rc_sources(f"c{code}", code, vdd).rstrip())
        for side, drop in (("p", RESISTOR_DV), ("m", -RESISTOR_DV)):
            tag = f"{code}{side}"
            lines += [f"vt{tag} xlf{tag}.c1top sweep 0", f"vr{tag} vctrl{tag} sweep {drop}",
                      f"xlf{tag} vdd vss vctrl{tag} vpre cal_en {rc_pins(f'c{code}')} lf",
                      filter_nodeset(f"xlf{tag}", code, False, vdd)]
    step = (high - low) / 6
    if not sweep:
        low, high, step = vdd / 2 - 1e-3, vdd / 2 + 1e-3, 1e-3
    analysis = f"dc vs {low} {high + step / 2} {step}"
    probes = " ".join(f"i(vr{code}{side})" for code in codes for side in "pm")
    lines += [SHUNT, ".control", "set wr_singlescale", "set wr_vecnames", analysis,
              f"wrdata {name}.txt {probes}", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, name)
    data = ngspice.table(folder / f"{name}.txt")
    results = {}
    for code in codes:
        # ammeter current flows into vctrl from the source: the resistor current is its negative
        current = data[f"i(vr{code}m)"] - data[f"i(vr{code}p)"]
        if np.any(current <= 0):
            raise ngspice.SimulationError(f"filter at code {code}: no current through the resistor")
        ohms = 2 * RESISTOR_DV / current
        centre = value_at(data["v-sweep"], ohms, vdd / 2)
        results[code] = {"ohm": centre, "spread": (ohms.max() - ohms.min()) / centre * 100}
    return results


# -----------------------------------------------------------------------------
# Model interface
# -----------------------------------------------------------------------------

def reset_run(corner, folder, code):
    """PFD reset width (s) at zero phase offset, read at the third reference edge
    with vctrl held at vmid."""
    ngspice.run(pfd_cp_deck(corner, 0.0, code), folder, "measure_reset")
    data = ngspice.table(folder / "pfd_cp.txt")
    (folder / "pfd_cp.txt").rename(folder / "measure_reset.txt")
    centre = 1e-9 + 2 * PERIOD
    return reset_width(data["time"], data["v(up)"], data["v(dn)"], corner.vdd / 2,
                       centre - PERIOD / 2, centre + PERIOD / 2)


def measure(corner, code):
    """Up current at vmid (A), worst up/dn mismatch over the control window (%),
    the filter R at vmid (ohm) and the PFD reset width (ps), all at rc code
    `code` on the corner's schematics."""
    trim_factor(code)
    folder = corner.folder / f"measure_{code}"
    try:
        pump = pump_dc(corner, folder, (code,), points=MEASURE_POINTS, name="measure_pump")[code]
        resistance = filter_resistance(corner, folder, (code,), sweep=False, name="measure_lf")[code]
        reset = reset_run(corner, folder, code)
    except ValueError as error:
        raise ngspice.SimulationError(f"measure at code {code}: {error}") from None
    return {"up_current": pump["up"], "mismatch_pct": pump["mismatch"], "resistance": resistance["ohm"],
            "reset_ps": reset * 1e12}


# -----------------------------------------------------------------------------
# Unpark: the pump leaves the parked state with the loop closing
# -----------------------------------------------------------------------------

def driver(tag, source, out):
    # two inverters: real edges and a real source impedance
    return (f"N{tag}1 {tag}b {source} vdds vdds pmos_lvt nfin=2 l=20n\n"
            f"N{tag}2 {tag}b {source} vss vss nmos_lvt nfin=2 l=20n\n"
            f"N{tag}3 {out} {tag}b vdds vdds pmos_lvt nfin=2 l=20n\n"
            f"N{tag}4 {out} {tag}b vss vss nmos_lvt nfin=2 l=20n\n")


def clocks(vdd, offset, periods):
    # offset: one fb delay for every period, or a sequence of one a period
    edge, high = 15e-12, PERIOD / 2 - 15e-12
    if np.ndim(offset) == 0:
        feedback = f"vf fs 0 pulse(0 {vdd} {1e-9 + offset} {edge} {edge} {high} {PERIOD})\n"
    else:
        points = ["0 0"]
        for number, delay in enumerate(offset):
            rise = 1e-9 + number * PERIOD + delay
            points += [f"{rise:.6g} 0", f"{rise + edge:.6g} {vdd}", f"{rise + edge + high:.6g} {vdd}",
                       f"{rise + 2 * edge + high:.6g} 0"]
        feedback = f"vf fs 0 pwl({' '.join(points)})\n"
    return (f"vr rs 0 pulse(0 {vdd} 1n {edge} {edge} {high} {PERIOD})\n" + feedback
            + driver("dr", "rs", "ref") + driver("df", "fs", "fb"))


def leg_names(code):
    legs = [0] + [leg for leg, on in ((1, code >> 2 & 1), (2, code >> 3 & 1), (3, code >> 2 & code >> 3 & 1)) if on]
    return [f"@n.xcp.nus{leg}[ids]" for leg in legs], [f"@n.xcp.nds{leg}[ids]" for leg in legs]


def unpark(corner, folder, code):
    # Starts from the DC operating point with the pump parked, the PFD reset
    # and the filter preset. Park, reset and preset are released together
    # midway between reference edges, as the loop closes.
    vdd = corner.vdd
    release = 1e-9 + 1.5 * PERIOD
    stop = release + UNPARK_WAIT + 3 * PERIOD
    held = [(0, True), (release, True), (release + 30e-12, False)]
    ups, downs = leg_names(code)
    deck = f"""* pump leaving park, {corner.name}
{ngspice.includes(corner)}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
{clocks(vdd, UNPARK_LATE, 0)}{control("rst", "rst", held, vdd)}{control("park", "park", held, vdd)}{control("cal", "cal_en", held, vdd)}{rc_sources('', code, vdd)}* preset level through the DAC's output impedance
vpres vpres 0 {vdd / 2}
rpre vpres vpre 30
{bias('', 'vddc')}xpfd vddp vss ref fb rst up upb dn dnb pfd
xcp vddc vss up upb dn dnb {rc_pins('')} park ib vctrl cp
xlf vddc vss vctrl vpre cal_en {rc_pins('')} lf
{filter_nodeset("xlf", code, True, vdd)}
{SHUNT}
.option method=trap
.tran 1p {stop} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
save v(vctrl) v(xcp.vrep) v(xcp.vbp) {" ".join(ups + downs)}
run
wrdata unpark.txt v(vctrl) v(xcp.vrep) {" ".join(ups + downs)}
.endc
.end
"""
    ngspice.run(deck, folder, "unpark")
    data = ngspice.table(folder / "unpark.txt", stop=stop)
    t = data["time"]
    up = sum(data[name.lower()] for name in ups)
    down = sum(data[name.lower()] for name in downs)
    first, settled = unpark_mismatch(t, up, down, release, UNPARK_WAIT, PERIOD)
    before = np.abs(period_means(t, up, release - PERIOD, PERIOD, 1)[0])
    parked = (before / np.abs(period_means(t, down, release - PERIOD, PERIOD, 1)[0]) - 1) * 100
    return {"unpark_mismatch_pct": settled, "unpark_first_pct": abs(first), "park_mismatch_pct": abs(parked)}


# -----------------------------------------------------------------------------
# PFD and pump in time
# -----------------------------------------------------------------------------

def pfd_cp_deck(corner, offset, code, filtered=False, release=0.5e-9, stop=None):
    vdd = corner.vdd
    if filtered:
        # the filter is preset to vmid for 0.3 ns, as at loop closing
        load = (f"xlf vddc vss vctrl vpre cal_en {rc_pins('')} lf\nvpre vpre 0 {vdd / 2}\n"
                f"vcal cal_en 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)\n{filter_nodeset('xlf', code, True, vdd)}\n")
        periods, probes = 6, "v(vctrl)"
    else:
        load = f"vc vctrl 0 {vdd / 2}\n"
        periods, probes = 3, "i(vc) v(up) v(dn) i(vddp)"
    title = f"{offset * 1e12:g} ps" if np.ndim(offset) == 0 else "stepped each period"
    return f"""* PFD and pump, fb offset {title}, {corner.name}
{ngspice.includes(corner)}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
{clocks(vdd, offset, periods)}vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 30e-12} 0)
xpfd vddp vss ref fb rst up upb dn dnb pfd
{bias('', 'vddc')}{rc_sources('', code, vdd)}vpark park 0 0
{load}xcp vddc vss up upb dn dnb {rc_pins('')} park ib vctrl cp
{SHUNT}
.option method=trap
.tran 1p {periods * PERIOD + 0.4e-9 if stop is None else stop:.6g} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd_cp.txt {probes}
.endc
.end
"""


def step_blocks():
    # fb offsets in ps, one a period: the dead-zone block, then the linearity block
    zone = (0,) + OFFSETS_PS + tuple(-o for o in OFFSETS_PS)
    sequence, blocks = [], {}
    for name, block in (("zone", zone), ("linearity", STEPS_PS)):
        sequence += [block[0]] * STEPS_WARM
        blocks[name] = list(range(len(sequence), len(sequence) + len(block)))
        sequence += list(block)
    return sequence, blocks


def stepped_deck(corner, offsets, code, stop, name):
    # The filter is preset to the reference's vmid through its own switch,
    # which opens before the first ref edge. The pump reaches vctrl through a
    # 0 V meter, which sets no level. The preset DAC is left out: with it the
    # operating point at ss_cold failed every gmin and source step, also with
    # the reference's other outputs loaded. At fine code 0 it only buffers
    # vmid, and the open switch isolates it while the charge is read.
    vdd = corner.vdd
    probes = "v(vctrl) v(xlf.c1top) i(vmeter) v(up) v(dn) i(vddp)"
    return f"""* PFD and pump into the loop filter, fb offset stepped each period, {corner.name}
{ngspice.includes(corner)}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
{clocks(vdd, offsets, 0)}vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
vcal cal_en 0 pwl(0 {vdd} {PRESET_OPEN:.6g} {vdd} {PRESET_OPEN + 30e-12:.6g} 0)
xpfd vddp vss ref fb rst up upb dn dnb pfd
{bias('', 'vddc')}{rc_sources('', code, vdd)}vpark park 0 0
xcp vddc vss up upb dn dnb {rc_pins('')} park ib out cp
vmeter out vctrl 0
xlf vddc vss vctrl vmid cal_en {rc_pins('')} lf
{filter_nodeset('xlf', code, True, vdd)}
{SHUNT}
.option method=trap
.tran 1p {stop:.6g} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save {probes}
run
let filter_c1 = @c.xlf.c1[capacitance]
let filter_c2 = @c.xlf.c2[capacitance]
print filter_c1 filter_c2
wrdata {name}.txt {probes}
.endc
.end
"""


def filter_capacitances(log):
    values = ngspice.measures(log)
    found = [values.get(name) for name in ("filter_c1", "filter_c2")]
    if None in found:
        raise ngspice.SimulationError("filter capacitances not printed")
    return found


def charge_gap(metered, stored):
    # The filter's switches hold about 1 % of the charge and C1 and C2 drift
    # by about 0.06 fC a period after the preset opens, so C1 and C2 only
    # confirm the meter within a share of the charge and a floor. A reversed
    # or disconnected meter exceeds both.
    metered, stored = np.asarray(metered, float), np.asarray(stored, float)
    if metered.shape != stored.shape or metered.size == 0:
        raise ValueError("meter and filter charges differ in length")
    if not np.all(np.isfinite(metered)) or not np.all(np.isfinite(stored)):
        raise ValueError("non-finite charge")
    gap = np.abs(stored - metered)
    if np.any(gap > STORED_SHARE * np.abs(metered) + STORED_FLOOR):
        worst = int(np.argmax(gap - STORED_SHARE * np.abs(metered)))
        raise ValueError(f"C1 and C2 gained {stored[worst] * 1e15:.4f} fC where the meter read "
                         f"{metered[worst] * 1e15:.4f} fC")
    return float(np.max(gap))


def step_charges(corner, folder, code, name="steps"):
    # One run with the fb offset stepped each period, the pump driving the
    # loop filter. Each offset's charge is read over the period centred on its
    # ref edge; the small offsets come first, so that no large pulse precedes
    # the dead-zone periods.
    sequence, blocks = step_blocks()
    stop = 1e-9 + (len(sequence) - 0.5) * PERIOD
    log = ngspice.run(stepped_deck(corner, np.array(sequence) * 1e-12, code, stop + RUN_TAIL, name), folder, name)
    capacitances = filter_capacitances(log)
    data = ngspice.table(folder / f"{name}.txt", stop=stop)
    t = data["time"]
    levels = (data["v(xlf.c1top)"], data["v(vctrl)"])
    steps = {"data": data, "gap": 0.0}
    for block, periods in blocks.items():
        centres = 1e-9 + PERIOD * np.array(periods)
        windows = [(centre - PERIOD / 2, centre + PERIOD / 2) for centre in centres]
        metered = np.array([charge(t, data["i(vmeter)"], *window) for window in windows])
        stored = np.array([stored_charge(t, levels, capacitances, *window) for window in windows])
        steps["gap"] = max(steps["gap"], charge_gap(metered, stored))
        steps[block] = (np.array([sequence[k] for k in periods]) * 1e-12, metered, centres)
    first = steps["linearity"][2][0] - PERIOD / 2
    last = steps["linearity"][2][-1] + PERIOD / 2
    # time average of vctrl over the linearity block
    steps["level"] = charge(t, data["v(vctrl)"], first, last) / (last - first)
    return steps


def pfd_cp(corner, folder, code, icp, steps):
    vdd = corner.vdd
    offsets, charges, centres = steps["zone"]
    results = dict(zip(np.round(offsets * 1e12).astype(int), charges))
    data = steps["data"]
    t = data["time"]
    centre = centres[list(offsets).index(0)]
    start, stop = centre - PERIOD / 2, centre + PERIOD / 2
    reset = reset_width(t, data["v(up)"], data["v(dn)"], vdd / 2, start, stop)
    power = -charge(t, data["i(vddp)"], start, stop) / PERIOD * vdd
    zero = results[0]
    early = [results[o] for o in OFFSETS_PS]
    late = [results[-o] for o in OFFSETS_PS]
    zone = dead_zone(np.array(OFFSETS_PS) * 1e-12, early, late, zero, icp)

    # restart released while ref and fb are both high: no pulse may start before
    # the next ref edge
    # the run ends once the next ref edge has started its up pulse
    late_fb, release, edge = 200e-12, 1e-9 + 0.35 * PERIOD, 1e-9 + PERIOD
    ngspice.run(pfd_cp_deck(corner, late_fb, code, release=release, stop=edge + 0.4e-9), folder, "restart")
    data = ngspice.table(folder / "pfd_cp.txt", stop=edge + 0.4e-9)
    (folder / "pfd_cp.txt").rename(folder / "restart.txt")
    stale = stale_pulses(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, release, edge)

    # ripple on the filter at the offset where the net charge cancels
    balance = -zero / icp
    stop = 1e-9 + 5.5 * PERIOD
    ngspice.run(pfd_cp_deck(corner, balance, code, filtered=True, stop=stop + RUN_TAIL), folder, "ripple")
    data = ngspice.table(folder / "pfd_cp.txt", stop=stop)
    (folder / "pfd_cp.txt").rename(folder / "ripple.txt")
    ripple = fundamental(data["time"], data["v(vctrl)"], stop - PERIOD, PERIOD)
    return {"reset_ps": reset * 1e12, "deadzone_ps": zone * 1e12, "offset_ps": balance * 1e12,
            "ripple_uv": ripple * 1e6, "restart_stale": stale, "pfd_power_uw": power * 1e6}


def linearity(steps, sweep):
    # DC leg currents from the sweep at the stepped run's own vctrl
    vctrl, up, down = sweep
    level = steps["level"]
    offsets, charges, _ = steps["linearity"]
    up_pct = linearity_pct(offsets, charges, value_at(vctrl, up, level), "up")
    down_pct = linearity_pct(offsets, charges, value_at(vctrl, down, level), "down")
    return {"icp_up_linearity_pct": up_pct, "icp_down_linearity_pct": down_pct,
            "icp_linearity_pct": max(up_pct, down_pct), "linearity_vctrl_v": level,
            "filter_charge_gap_fc": steps["gap"] * 1e15}


# -----------------------------------------------------------------------------
# Preset DAC into the filter
# -----------------------------------------------------------------------------

def leakage_deck(corner, body, states, code):
    vdd = corner.vdd
    up_step = (WINDOW[1] * vdd - vdd / 2) / LEAK_STEPS
    down_step = (WINDOW[0] * vdd - vdd / 2) / LEAK_STEPS
    sweeps = []
    for state, change in states:
        sweeps += [change,
                   f"dc vc {vdd / 2} {WINDOW[1] * vdd} {up_step}", f"wrdata leak_{state}_up.txt i(vmeter)",
                   f"dc vc {vdd / 2} {WINDOW[0] * vdd} {down_step}", f"wrdata leak_{state}_down.txt i(vmeter)"]
    return (f"{ngspice.includes(corner)}\nvdd vdd 0 {vdd}\nvss vss 0 0\n{rc_sources('', code, vdd)}"
            f"vc vset 0 {vdd / 2}\nvmeter vset vctrl 0\n{body}\n{SHUNT}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(s for s in sweeps if s)
            + "\n.endc\n.end\n")


def worst_leak(folder, state):
    worst = 0.0
    for way in ("up", "down"):
        data = ngspice.table(folder / f"leak_{state}_{way}.txt")
        worst = max(worst, float(np.max(np.abs(data["i(vmeter)"]))))
    return worst


def leakage(corner, folder, code):
    # The pump and the filter are swept in separate decks, each from vmid
    # outward: together, or from the window's edge, the idle and parked pump at
    # ss_cold and the open preset switches found no operating point. vpre stands
    # 5 mV under vmid, near the DAC at code 0.
    vdd = corner.vdd
    pump_body = (f"{bias('')}vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
                 f"vpark park 0 0\nxcp vdd vss up upb dn dnb {rc_pins('')} park ib vctrl cp")
    ngspice.run(f"* idle and parked pump leakage, {corner.name}\n"
                + leakage_deck(corner, pump_body, (("idle", ""), ("park", f"alter vpark dc = {vdd}")), code),
                folder, "leak_pump")
    idle = worst_leak(folder, "idle")
    parked = worst_leak(folder, "park")
    filter_body = (f"vp vpre 0 {vdd / 2 - 5e-3}\nvcal cal_en 0 0\n"
                   f"xlf vdd vss vctrl vpre cal_en {rc_pins('')} lf\n{filter_nodeset('xlf', code, False, vdd)}")
    ngspice.run(f"* open filter leakage, {corner.name}\n"
                + leakage_deck(corner, filter_body, (("filter", ""),), code), folder, "leak_filter")
    return {"leak_idle_na": idle * 1e9, "leak_park_na": parked * 1e9,
            "leak_filter_na": worst_leak(folder, "filter") * 1e9}


def cp_power(corner, folder, code):
    vdd = corner.vdd
    deck = f"""* pump supply at rest, {corner.name}
{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vss vss 0 0
{bias('', 'vddr')}{rc_sources('', code, vdd)}vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpark park 0 0
vc vctrl 0 {vdd / 2}
xcp vdd vss up upb dn dnb {rc_pins('')} park ib vctrl cp
{SHUNT}
.control
op
let supply = i(vdd)
echo cp_supply $&supply
.endc
.end
"""
    log = ngspice.run(deck, folder, "cp_power")
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == "cp_supply":
            # the reference block has its own supply; the pump's bias current is not counted
            return {"cp_power_uw": -float(parts[1]) * vdd * 1e6}
    raise ngspice.SimulationError("pump supply current not printed")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

# One deck a code: with the 16 filters, or three pumps, side by side in one
# deck the operating points took 2 to 30 times the CPU of separate decks, for
# the same values.
def filter_codes(corner, folder, codes):
    try:
        results = {}
        for code in codes:
            results |= filter_resistance(corner, folder, (code,), sweep=False, name=f"lf_code{code:02d}")
        return results
    except ngspice.SimulationError:
        # At ss_cold a single filter's operating point passed through a
        # singular gmin step at some codes, which the run check refuses. The
        # filters side by side converge there by plain Newton iteration.
        return filter_resistance(corner, folder, codes, sweep=False, name="lf_codes")


def pump_codes(corner, folder, codes):
    results = {}
    for code in codes:
        results |= pump_dc(corner, folder, (code,), name=f"pump_dc{code:02d}")
    return results


def trim_figures(corner, folder):
    # the code whose R*C1 is nearest the design, as a working trim picks it
    cscale = corner.params["cscale"]
    codes = list(range(16))
    filters = filter_codes(corner, folder, codes)
    errors = [filters[code]["ohm"] * C1_DESIGN * cscale / (R_DESIGN * C1_DESIGN) - 1 for code in codes]
    code = best_code(codes, errors)
    spread = filter_resistance(corner, folder, (code,), name="lf_dc")[code]
    return code, {"rc_code": code, "r_trim_ohm": spread["ohm"], "r_spread_pct": spread["spread"],
                  "rc1_error_pct": errors[code] * 100}


def main():
    corner = ngspice.corner()
    folder = corner.folder
    figures = {}
    code, trim = trim_figures(corner, folder)
    figures.update(trim)

    pumps = pump_codes(corner, folder, sorted(set(CODES) | {code}))
    for each in CODES:
        figures[f"icp_code{each}_ua"] = pumps[each]["up"] * 1e6
    icp = pumps[code]["up"]
    figures["icp_trim_ua"] = icp * 1e6
    figures["icpr_error_pct"] = (icp * trim["r_trim_ohm"] / (ICP_DESIGN * R_DESIGN) - 1) * 100
    ratio = pumps[15]["up"] / pumps[0]["up"]
    figures["icp_ratio_error_pct"] = (ratio / STEP_K ** 15 - 1) * 100
    figures["mismatch_pct"] = max(result["mismatch"] for result in pumps.values())

    figures.update(unpark(corner, folder, code))
    steps = step_charges(corner, folder, code)
    figures.update(pfd_cp(corner, folder, code, icp, steps))
    figures.update(linearity(steps, pumps[code]["sweep"]))
    figures.update(cp_power(corner, folder, code))
    figures.update(leakage(corner, folder, code))
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
