#!/usr/bin/env python3
# =============================================================================
# pump.py    PFD, charge pump, loop filter and preset DAC bench
# =============================================================================

import sys

import numpy as np

import ngspice

PERIOD      = 3.2e-9          # reference period, 312.5 MHz
WINDOW      = (0.15, 0.55)    # vctrl range for the up/dn mismatch
CODES       = (0, 3, 7)       # rc codes measured
OFFSETS_PS  = (1, 2, 5)       # phase offsets for the dead zone, both signs
SETTLE_TOL  = 1e-3            # C1 within 1 mV
RESISTOR_DV = 10e-3           # drop forced across the filter resistor
MSB, FULL   = 16, 31          # preset DAC codes for the settling steps
LEAK_STEPS  = 4               # sweep points each side of vmid for leakage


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


def settle_time(t, v, start, stop, tolerance):
    # time from start until v stays within tolerance of its value at stop
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.size < 2 or not inside_record(t, start, stop):
        raise ValueError("step window outside the record")
    stop = min(stop, t[-1])
    inside = (t >= start) & (t <= stop)
    ts, vs = t[inside], v[inside]
    final = np.interp(stop, t, v)
    away = np.nonzero(np.abs(vs - final) > tolerance)[0]
    if away.size == 0:
        return 0.0
    last = away[-1]
    if last + 1 >= ts.size or ts[last + 1] > start + 0.9 * (stop - start):
        raise ValueError("not settled inside the window")
    return float(ts[last + 1] - start)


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


def dac_transfer(codes, volts):
    codes, volts = np.asarray(codes, int), np.asarray(volts, float)
    if codes.shape != volts.shape or sorted(codes.tolist()) != list(range(32)):
        raise ValueError("need every code 0 to 31 once")
    volts = volts[np.argsort(codes)]
    steps = -np.diff(volts)
    if np.any(steps <= 0):
        raise ValueError("preset DAC is not monotonic")
    lsb = (volts[0] - volts[-1]) / 31
    return {"lsb": lsb, "span": volts[0] - volts[-1], "dnl": float(np.max(np.abs(steps / lsb - 1)))}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Operating points of the filter inverters against the large switch gates, of
# the idle pump at ss_cold and of the DAC bias went singular on the first Newton
# step, which the run check counts as a failure, and the parked pump at ss_cold
# lost its way in the sweep. A 1 Tohm shunt on every node (under 1 pA here), a
# lower gmin, more Newton iterations and node sets for the filter inverters let
# them converge.
SHUNT = ".option rshunt=1e12 gmin=1e-14 itl1=1000 itl2=1000"

def filter_nodeset(instance, code, cal_en, vdd):
    # inverter outputs of the filter, known from its inputs
    levels = {f"rc{bit}_b": not code >> bit & 1 for bit in range(3)}
    levels.update(cal_n=not cal_en, cal_t=cal_en, cal_b=not cal_en)
    return ".nodeset " + " ".join(f"v({instance}.{node})={vdd if high else 0}" for node, high in levels.items())


def logic(name, node, high, vdd):
    return f"v{name} {node} 0 {vdd if high else 0}\n"


def rc_sources(tag, code, vdd):
    return "".join(logic(f"{tag}rc{bit}", f"{tag}rc{bit}", code >> bit & 1, vdd) for bit in range(3))


def pump_dc(corner, folder):
    vdd = corner.vdd
    lines = [f"* pump up/dn mismatch and current, {corner.name}", ngspice.includes(corner),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vc vctrl 0 {vdd / 2}"]
    runs = []
    for code in CODES:
        for mode, up in (("both", 1), ("down", 0)):
            tag = f"{mode}{code}"
            lines += [f"i{tag} vdd {tag}ib 10u", f"vm{tag} vctrl {tag}out 0",
                      logic(f"{tag}up", f"{tag}up", up, vdd) + logic(f"{tag}upb", f"{tag}upb", not up, vdd)
                      + logic(f"{tag}dn", f"{tag}dn", 1, vdd) + logic(f"{tag}dnb", f"{tag}dnb", 0, vdd)
                      + logic(f"{tag}park", f"{tag}park", 0, vdd) + rc_sources(tag, code, vdd),
                      f"x{tag} vdd vss {tag}up {tag}upb {tag}dn {tag}dnb {tag}rc0 {tag}rc1 {tag}rc2 "
                      f"{tag}park {tag}ib {tag}out cp"]
            runs.append(tag)
    probes = " ".join(f"i(vm{tag})" for tag in runs)
    lines += [SHUNT, ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vc {WINDOW[0] - 0.05} {WINDOW[1] + 0.05} 0.01", f"wrdata pump_dc.txt {probes}",
              ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "pump_dc")
    data = ngspice.table(folder / "pump_dc.txt")
    vctrl = data["v-sweep"]
    figures = {}
    worst = 0.0
    for code in CODES:
        # ammeter current flows from vctrl into the pump: the pump output is its negative
        both = -data[f"i(vmboth{code})"]
        down = data[f"i(vmdown{code})"]
        worst = max(worst, mismatch_pct(vctrl, both, down, *WINDOW))
        idn = value_at(vctrl, down, vdd / 2)
        iup = idn + value_at(vctrl, both, vdd / 2)
        figures[f"icp_code{code}_ua"] = (iup + idn) / 2 * 1e6
    figures["mismatch_pct"] = worst
    return figures


def pfd_cp_deck(corner, offset, filtered=False, release=0.5e-9):
    vdd = corner.vdd
    if filtered:
        # the filter is preset to vmid for 0.3 ns, as at loop closing
        load = (f"xlf vddc vss vctrl vpre cal_en rc0 rc1 rc2 lf\nvpre vpre 0 {vdd / 2}\n"
                f"vcal cal_en 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)\n{filter_nodeset('xlf', 3, True, vdd)}\n")
        periods, probes = 6, "v(vctrl)"
    else:
        load = f"vc vctrl 0 {vdd / 2}\n"
        periods, probes = 3, "i(vc) v(up) v(dn) i(vddp)"
    edge, high = 15e-12, PERIOD / 2 - 15e-12
    return f"""* PFD and pump, fb offset {offset * 1e12:g} ps, {corner.name}
{ngspice.includes(corner)}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vdds vdds 0 {vdd}
vss vss 0 0
vr rs 0 pulse(0 {vdd} 1n {edge} {edge} {high} {PERIOD})
vf fs 0 pulse(0 {vdd} {1e-9 + offset} {edge} {edge} {high} {PERIOD})
vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + 30e-12} 0)
* reference and feedback through two-inverter drivers
Nd1 rb rs vdds vdds pmos_lvt nfin=2 l=20n
Nd2 rb rs vss vss nmos_lvt nfin=2 l=20n
Nd3 ref rb vdds vdds pmos_lvt nfin=2 l=20n
Nd4 ref rb vss vss nmos_lvt nfin=2 l=20n
Nd5 fbb fs vdds vdds pmos_lvt nfin=2 l=20n
Nd6 fbb fs vss vss nmos_lvt nfin=2 l=20n
Nd7 fb fbb vdds vdds pmos_lvt nfin=2 l=20n
Nd8 fb fbb vss vss nmos_lvt nfin=2 l=20n
xpfd vddp vss ref fb rst up upb dn dnb pfd
iib vddc ib 10u
{rc_sources('', 3, vdd)}vpark park 0 0
{load}xcp vddc vss up upb dn dnb rc0 rc1 rc2 park ib vctrl cp
{SHUNT}
.option method=trap
.tran 1p {periods * PERIOD + 0.4e-9}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pfd_cp.txt {probes}
.endc
.end
"""


def pfd_cp(corner, folder, icp):
    vdd = corner.vdd
    start = 1e-9 + 1.5 * PERIOD
    stop = start + PERIOD
    results = {}
    for offset_ps in (0,) + OFFSETS_PS + tuple(-o for o in OFFSETS_PS):
        name = f"pfd_cp_{offset_ps:+d}ps".replace("+", "p").replace("-", "m")
        ngspice.run(pfd_cp_deck(corner, offset_ps * 1e-12), folder, name)
        (folder / "pfd_cp.txt").rename(folder / f"{name}.txt")
        data = ngspice.table(folder / f"{name}.txt", stop=stop)
        t = data["time"]
        results[offset_ps] = charge(t, data["i(vc)"], start, stop)
        if offset_ps == 0:
            inside = t > start - PERIOD / 2
            up = pulse_widths(t[inside], data["v(up)"][inside], vdd / 2)
            dn = pulse_widths(t[inside], data["v(dn)"][inside], vdd / 2)
            reset = (up[-1] + dn[-1]) / 2
            power = -charge(t, data["i(vddp)"], start, stop) / PERIOD * vdd
    zero = results[0]
    early = [results[o] for o in OFFSETS_PS]
    late = [results[-o] for o in OFFSETS_PS]
    zone = dead_zone(np.array(OFFSETS_PS) * 1e-12, early, late, zero, icp)

    # restart released while ref and fb are both high: no pulse may start before
    # the next ref edge
    late_fb, release = 200e-12, 1e-9 + 0.35 * PERIOD
    ngspice.run(pfd_cp_deck(corner, late_fb, release=release), folder, "restart")
    data = ngspice.table(folder / "pfd_cp.txt", stop=3 * PERIOD)
    (folder / "pfd_cp.txt").rename(folder / "restart.txt")
    stale = stale_pulses(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, release, 1e-9 + PERIOD)

    # ripple on the filter at the offset where the net charge cancels
    balance = -zero / icp
    ngspice.run(pfd_cp_deck(corner, balance, filtered=True), folder, "ripple")
    stop = 1e-9 + 5.5 * PERIOD
    data = ngspice.table(folder / "pfd_cp.txt", stop=stop)
    (folder / "pfd_cp.txt").rename(folder / "ripple.txt")
    ripple = fundamental(data["time"], data["v(vctrl)"], stop - PERIOD, PERIOD)
    return {"reset_ps": reset * 1e12, "deadzone_ps": zone * 1e12, "offset_ps": balance * 1e12,
            "ripple_uv": ripple * 1e6, "restart_stale": stale, "pfd_power_uw": power * 1e6}


def filter_resistance(corner, folder):
    vdd = corner.vdd
    lines = [f"* filter resistor, {corner.name}", ngspice.includes(corner),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vs sweep 0 {vdd / 2}", "vcal cal_en 0 0", f"vp vpre 0 {vdd / 2}"]
    for code in CODES:
        lines += [rc_sources(f"c{code}", code, vdd).rstrip(),
                  f"vt{code} xlf{code}.c1top sweep 0", f"vr{code} vctrl{code} sweep {RESISTOR_DV}",
                  f"xlf{code} vdd vss vctrl{code} vpre cal_en c{code}rc0 c{code}rc1 c{code}rc2 lf",
                  filter_nodeset(f"xlf{code}", code, False, vdd)]
    lines += [SHUNT, ".control", "set wr_singlescale", "set wr_vecnames", f"dc vs {WINDOW[0]} {WINDOW[1]} 0.02",
              "wrdata lf_dc.txt " + " ".join(f"i(vr{code})" for code in CODES), ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "lf_dc")
    data = ngspice.table(folder / "lf_dc.txt")
    figures = {}
    spread = 0.0
    for code in CODES:
        ohms = RESISTOR_DV / -data[f"i(vr{code})"]
        figures[f"r_code{code}_ohm"] = value_at(data["v-sweep"], ohms, vdd / 2)
        spread = max(spread, (ohms.max() - ohms.min()) / figures[f"r_code{code}_ohm"] * 100)
    figures["r_spread_pct"] = spread
    return figures


def dac_common(corner, code_sources):
    vdd = corner.vdd
    return f"""{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
* vmid through the impedance of a resistor string
vm vmid0 0 {vdd / 2}
rm vmid0 vmid 50k
iib vddd ib 10u
{code_sources}vcal cal_en 0 {vdd}
{rc_sources('', 3, vdd)}xdac vddd vss vmid f0 f1 f2 f3 f4 ib vpre presetdac
xlf vdd vss vctrl vpre cal_en rc0 rc1 rc2 lf
{filter_nodeset("xlf", 3, True, vdd)}
{SHUNT}
"""


def dac_dc(corner, folder):
    vdd = corner.vdd
    sources = "".join(f"vf{bit} f{bit} 0 0\n" for bit in range(5))
    loop = []
    for code in range(32):
        loop += [f"alter vf{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        loop += ["op", "let out = v(vpre)", "let supply = i(vddd)", f"echo dac_code {code} $&out $&supply"]
    deck = (f"* preset DAC transfer, {corner.name}\n" + dac_common(corner, sources)
            + ".control\n" + "\n".join(loop) + "\n.endc\n.end\n")
    log = ngspice.run(deck, folder, "dac_dc")
    codes, volts, current = [], [], {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "dac_code":
            codes.append(int(parts[1]))
            volts.append(float(parts[2]))
            current[int(parts[1])] = float(parts[3])
    transfer = dac_transfer(codes, volts)
    zero = volts[codes.index(0)]
    return {"dac_lsb_mv": transfer["lsb"] * 1e3, "dac_span_mv": transfer["span"] * 1e3,
            "dac_dnl_lsb": transfer["dnl"], "dac_zero_mv": (zero - vdd / 2) * 1e3,
            "dac_power_uw": -current[0] * vdd * 1e6}


STEPS = ((0, 5e-9), (MSB, 35e-9), (0, 65e-9), (FULL, 95e-9), (0, 125e-9))


def dac_settle(corner, folder):
    vdd = corner.vdd
    sources = ""
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for code, at in STEPS[1:]:
            new = vdd if code >> bit & 1 else 0
            points += [f"{at} {level}", f"{at + 30e-12} {new}"]
            level = new
        sources += f"vf{bit} f{bit} 0 pwl({' '.join(points)})\n"
    deck = (f"* preset DAC settling into the filter, {corner.name}\n" + dac_common(corner, sources)
            + f".option method=trap\n.tran 10p 160n\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "run\nwrdata dac_settle.txt v(xlf.c1top) v(vctrl)\n.endc\n.end\n")
    ngspice.run(deck, folder, "dac_settle")
    data = ngspice.table(folder / "dac_settle.txt", stop=160e-9)
    t, top = data["time"], data["v(xlf.c1top)"]
    times = [settle_time(t, top, STEPS[k][1], STEPS[k][1] + 30e-9, SETTLE_TOL) for k in range(1, 5)]
    return {"settle_msb_ns": max(times[0], times[1]) * 1e9, "settle_full_ns": max(times[2], times[3]) * 1e9}


def dac_startup(corner, folder):
    sources = "".join(f"vf{bit} f{bit} 0 0\n" for bit in range(5))
    deck = (f"* preset of an empty filter, {corner.name}\n" + dac_common(corner, sources)
            + ".ic v(xlf.c1top)=0 v(vctrl)=0 v(vpre)=0 v(xdac.snub)=0\n"
            ".option method=trap\n.tran 10p 200n uic\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "run\nwrdata dac_start.txt v(xlf.c1top)\n.endc\n.end\n")
    ngspice.run(deck, folder, "dac_start")
    data = ngspice.table(folder / "dac_start.txt", stop=200e-9)
    return {"startup_ns": settle_time(data["time"], data["v(xlf.c1top)"], 0.0, 200e-9, SETTLE_TOL) * 1e9}


def leakage_deck(corner, body, states):
    vdd = corner.vdd
    up_step = (WINDOW[1] - vdd / 2) / LEAK_STEPS
    down_step = (WINDOW[0] - vdd / 2) / LEAK_STEPS
    sweeps = []
    for state, change in states:
        sweeps += [change,
                   f"dc vc {vdd / 2} {WINDOW[1]} {up_step}", f"wrdata leak_{state}_up.txt i(vmeter)",
                   f"dc vc {vdd / 2} {WINDOW[0]} {down_step}", f"wrdata leak_{state}_down.txt i(vmeter)"]
    return (f"{ngspice.includes(corner)}\nvdd vdd 0 {vdd}\nvss vss 0 0\n{rc_sources('', 3, vdd)}"
            f"vc vset 0 {vdd / 2}\nvmeter vset vctrl 0\n{body}\n{SHUNT}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(s for s in sweeps if s)
            + "\n.endc\n.end\n")


def worst_leak(folder, state):
    worst = 0.0
    for way in ("up", "down"):
        data = ngspice.table(folder / f"leak_{state}_{way}.txt")
        worst = max(worst, float(np.max(np.abs(data["i(vmeter)"]))))
    return worst


def leakage(corner, folder):
    # The pump and the filter are swept in separate decks, each from vmid
    # outward: together, or from 0.15 V, the idle and parked pump at ss_cold and
    # the open preset switches found no operating point. vpre stands 5 mV under
    # vmid, near the DAC at code 0.
    vdd = corner.vdd
    pump_body = (f"iib vdd ib 10u\nvup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
                 "vpark park 0 0\nxcp vdd vss up upb dn dnb rc0 rc1 rc2 park ib vctrl cp")
    ngspice.run(f"* idle and parked pump leakage, {corner.name}\n"
                + leakage_deck(corner, pump_body, (("idle", ""), ("park", f"alter vpark dc = {vdd}"))),
                folder, "leak_pump")
    idle = worst_leak(folder, "idle")
    parked = worst_leak(folder, "park")
    filter_body = (f"vp vpre 0 {vdd / 2 - 5e-3}\nvcal cal_en 0 0\n"
                   f"xlf vdd vss vctrl vpre cal_en rc0 rc1 rc2 lf\n{filter_nodeset('xlf', 3, False, vdd)}")
    ngspice.run(f"* open filter leakage, {corner.name}\n"
                + leakage_deck(corner, filter_body, (("filter", ""),)), folder, "leak_filter")
    return {"leak_idle_na": idle * 1e9, "leak_park_na": parked * 1e9,
            "leak_filter_na": worst_leak(folder, "filter") * 1e9}


def cp_power(corner, folder):
    vdd = corner.vdd
    deck = f"""* pump supply at rest, {corner.name}
{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 10u
{rc_sources('', 3, vdd)}vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpark park 0 0
vc vctrl 0 {vdd / 2}
xcp vdd vss up upb dn dnb rc0 rc1 rc2 park ib vctrl cp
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
            # the bias current on ib is counted as the pump's own
            return {"cp_power_uw": -float(parts[1]) * vdd * 1e6}
    raise ngspice.SimulationError("pump supply current not printed")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice.corner()
    folder = corner.folder
    figures = {}
    figures.update(pump_dc(corner, folder))
    figures.update(pfd_cp(corner, folder, figures["icp_code3_ua"] * 1e-6))
    figures.update(cp_power(corner, folder))
    figures.update(filter_resistance(corner, folder))
    figures.update(dac_dc(corner, folder))
    figures.update(dac_settle(corner, folder))
    figures.update(dac_startup(corner, folder))
    figures.update(leakage(corner, folder))
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
