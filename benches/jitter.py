#!/usr/bin/env python3
# =============================================================================
# jitter.py    Phase noise by source and jitter at 7.5 GHz
# =============================================================================

import concurrent.futures
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

import isf
import ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loopgain    # noqa: E402
import noise       # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

CARRIER       = 7.5e9           # locked output, N = 24
N_DIV         = 24
BIAS_PHASES   = 32              # bias points over one ring cycle
NOISE_SWEEP   = (1e3, 1e10, 10) # .noise from, to, points a decade
GAIN_SPAN     = 4e-3            # vctrl either side of the point, V
GAIN_STOP     = 30e-9
GAIN_STEP     = 2.5e-12
SETTLED_FROM  = 10e-9
MIN_EDGES     = 20
RING_NODES    = {"n1", "n2", "n3"}
PLOT_BAND     = (10e3, 1e9)


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Ring devices from the netlist
# -----------------------------------------------------------------------------

def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            if inside:
                return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside:
            lines.append(line)
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def ring_devices(text):
    """(name, model, drain, gate, source, nfin) of every ring device that drives a ring node."""
    lines = subcircuit(text, "ring")
    devices = []
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("N") or len(words) < 6:
            continue
        drain, gate, source, _, model = words[1:6]
        if drain not in RING_NODES or model not in ("nmos_lvt", "pmos_lvt"):
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)", line)
        if not fins:
            raise MeasurementError(f"ring device {words[0]} has no nfin")
        devices.append((words[0], model, drain, gate, source, int(fins.group(1))))
    if len(devices) != 6:
        raise MeasurementError(f"{len(devices)} ring devices drive the ring nodes, 6 expected")
    return devices


# -----------------------------------------------------------------------------
# Operating point and oscillator gains
# -----------------------------------------------------------------------------

def settled(wave, supply, start=SETTLED_FROM):
    """Frequency (Hz), vreg (V) and ring current (A) after start."""
    time = wave["time"]
    rises = ngspice.crossings(time, wave["v(ck)"], supply / 2)
    rises = rises[rises >= start]
    if rises.size < MIN_EDGES:
        raise MeasurementError(f"{rises.size} rising edges after {start * 1e9:g} ns, {MIN_EDGES} needed")
    keep = (time >= rises[0]) & (time <= rises[-1])
    span = time[keep][-1] - time[keep][0]
    vreg = np.trapezoid(wave["v(vreg)"][keep], time[keep]) / span
    current = np.trapezoid(wave["i(vload)"][keep], time[keep]) / span
    return (rises.size - 1) / (rises[-1] - rises[0]), float(vreg), float(current)


def gains(low, high, vctrl):
    """Kvco (Hz/V), the ring's gain from vreg (Hz/V), and its load at vreg
    (ohm) from two settled runs either side of vctrl: (f, vreg, i) each."""
    (f_low, v_low, i_low), (f_high, v_high, i_high) = low, high
    dv = v_high - v_low
    if not (f_high > f_low and dv > 0 and i_high > i_low):
        raise MeasurementError(f"frequency, vreg and ring current must rise with vctrl: {low}, {high}")
    return {"kvco": (f_high - f_low) / (2 * vctrl),
            "k_vreg": (f_high - f_low) / dv,
            "r_ring": dv / (i_high - i_low),
            "vreg": 0.5 * (v_low + v_high), "i_ring": 0.5 * (i_low + i_high)}


def point_runs(corner, band, vctrl):
    folder = corner.folder / "gain"
    runs = [(vctrl - GAIN_SPAN, 0, GAIN_STOP, "low.txt"), (vctrl + GAIN_SPAN, 0, GAIN_STOP, "high.txt")]
    _, seconds = ngspice.run_timed(isf.deck(dataclasses.replace(corner, folder=folder), band, runs,
                                            step=GAIN_STEP), folder, "gain")
    found = [settled(ngspice.table(folder / record, stop=GAIN_STOP), corner.vdd) for *_, record in runs]
    return gains(*found, GAIN_SPAN), seconds


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def isf_run(corner, band, vctrl):
    """Sensitivity of each ring node (Fourier coefficients, rad/C over the
    phase after n1's rising edge), the plain run and its period."""
    folder = corner.folder / "isf"
    period = 1 / CARRIER
    kicks = isf.schedule(period)
    stop = kicks[-1][0] + (isf.SPACING + 1) * period
    runs = [(vctrl, scale, stop, f"{name}.txt") for scale, name in ((0, "plain"), (1, "plus"), (-1, "minus"))]
    _, seconds = ngspice.run_timed(isf.deck(dataclasses.replace(corner, folder=folder), band, runs,
                                            kicks=kicks, period=period), folder, "isf")
    waves = {name: ngspice.table(folder / f"{name}.txt", stop=stop) for name in ("plain", "plus", "minus")}
    return sensitivities(waves, kicks, corner.vdd) | {"seconds": seconds}


def sensitivities(waves, kicks, supply):
    plain = waves["plain"]
    time = plain["time"]
    rises = isf.edge_times(time, plain["v(ck)"], supply / 2, isf.T_SETTLE)
    if rises.size < 3:
        raise MeasurementError("the plain run has no oscillation after the regulator settled")
    period = float(np.mean(np.diff(rises)))
    after = time >= isf.T_SETTLE
    node = plain["v(xring.n1)"][after]
    level = 0.5 * (node.max() + node.min())
    reference = isf.edge_times(time, plain["v(xring.n1)"], level, isf.T_SETTLE)
    phases = isf.kick_phases(kicks, reference)
    shifts = {}
    for sign in ("plus", "minus"):
        wave = waves[sign]
        kicked = isf.edge_times(wave["time"], wave["v(ck)"], supply / 2, isf.T_SETTLE)
        shifts[sign] = isf.kick_shifts(kicks, kicked, rises, period)
    odd = (shifts["plus"] - shifts["minus"]) / 2
    even = (shifts["plus"] + shifts["minus"]) / 2
    h = 2 * np.pi * odd / period / isf.KICK_CHARGE
    nodes = np.array([where for _, where in kicks])
    coefficients = {name: isf.sensitivity(phases[nodes == name], h[nodes == name]) for name in sorted(RING_NODES)}
    return {"coefficients": coefficients, "period": period, "plain": plain, "level": level,
            "reference": reference, "even_share": float(np.sqrt(np.mean(even ** 2)) / np.sqrt(np.mean(odd ** 2)))}


def isf_parts(coefficients, points=256):
    """rms and dc of a node's sensitivity (rad/C)."""
    grid = (np.arange(points) + 0.5) / points
    values = isf.evaluate(coefficients, grid)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# -----------------------------------------------------------------------------
# Device noise at the cycle's bias points
# -----------------------------------------------------------------------------

def bias_points(plain, reference, phases):
    """Node voltages (n1, n2, n3, vreg) at phases of the last whole ring period."""
    first, second = reference[-2], reference[-1]
    times = first + np.asarray(phases) * (second - first)
    return {name: np.interp(times, plain["time"], plain[f"v(xring.{name})" if name != "vreg" else "v(vreg)"])
            for name in ("n1", "n2", "n3", "vreg")}


def device_deck(corner, devices, biases):
    """Every ring device alone, its terminals held at each bias point, drain
    current noise read across a noiseless 1 mohm sense resistor."""
    lines = []
    for index, (name, model, drain, gate, source, fins) in enumerate(devices):
        supply = "{vreg}" if source != "vss" else "0"
        lines += [f"vg{index} g{index} 0 dc {{{gate}}} ac 1",
                  f"vd{index} ds{index} 0 dc {{{drain}}}",
                  f"rs{index} d{index} ds{index} 1m noisy=0",
                  f"vs{index} s{index} 0 dc {supply}",
                  f"n{index}_{name} d{index} g{index} s{index} s{index} {model} nfin={fins} l=20n"]
    low, high, per = NOISE_SWEEP
    control, plot = [], 1
    for point in range(len(biases["n1"])):
        control += [f"alterparam {name}={biases[name][point]:.6f}" for name in ("n1", "n2", "n3", "vreg")]
        control.append("reset")
        for index in range(len(devices)):
            control += [f"noise v(d{index},ds{index}) vg{index} dec {per} {low:g} {high:g}",
                        f"setplot noise{plot}", f"wrdata dev_{point:02d}_{index}.txt onoise_spectrum"]
            plot += 2
    start = {name: biases[name][0] for name in ("n1", "n2", "n3", "vreg")}
    return (f"* ring device noise at {len(biases['n1'])} bias points\n{ngspice.includes(corner)}"
            f".param n1={start['n1']:.6f} n2={start['n2']:.6f} n3={start['n3']:.6f} vreg={start['vreg']:.6f}\n"
            + "\n".join(lines) + "\n.control\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(control) + "\n.endc\n.end\n")


def spectrum(path, scale=1.0):
    """Frequency and PSD (unit^2/Hz) of a wrdata file of onoise_spectrum (unit/sqrt(Hz) times scale)."""
    table = ngspice.table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    frequency, density = table["frequency"], table["onoise_spectrum"] / scale
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: noise density not positive and finite over a rising grid")
    return frequency, density ** 2


def device_noise(corner, devices, biases):
    folder = corner.folder / "devices"
    _, seconds = ngspice.run_timed(device_deck(dataclasses.replace(corner, folder=folder), devices, biases),
                                   folder, "devices")
    count = len(biases["n1"])
    psd, frequency = np.empty((len(devices), count), dtype=object), None
    for point in range(count):
        for index in range(len(devices)):
            grid, values = spectrum(folder / f"dev_{point:02d}_{index}.txt", scale=1e-3)
            if frequency is None:
                frequency = grid
            elif grid.shape != frequency.shape or np.any(grid != frequency):
                raise MeasurementError("device noise runs differ in their frequency grid")
            psd[index, point] = values
    return frequency, np.array([[psd[d, p] for p in range(count)] for d in range(len(devices))]), seconds


# -----------------------------------------------------------------------------
# Regulator noise at vreg
# -----------------------------------------------------------------------------

def regulator_deck(corner, vctrl, point):
    """iref and ldo, the ring as its incremental load at vreg."""
    vdd = corner.vdd
    offset = point["vreg"] - point["i_ring"] * point["r_ring"]
    low, high, per = NOISE_SWEEP
    return f"""* regulator noise at vreg, ring as its incremental load
{ngspice.includes(corner)}
vaux vdd 0 {vdd}
vss vss 0 0
vc vctrl 0 dc {vctrl:.6f} ac 1
xiref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
xldo  vdd vss vctrl vmid vb ib_ldo vreg ldo
rload vreg vload {point['r_ring']:.6g} noisy=0
vload vload 0 dc {offset:.6f}
nd_cp  ib_cp  ib_cp  vss vss nmos_lvt nfin=2 l=20n
nd_pre ib_pre ib_pre vss vss nmos_lvt nfin=2 l=20n
nd_mpm ib_mpm ib_mpm vss vss nmos_lvt nfin=2 l=20n
nd_mpr ib_mpr ib_mpr vss vss nmos_lvt nfin=2 l=20n
.control
set wr_singlescale
set wr_vecnames
op
print v(vreg)
noise v(vreg) vc dec {per} {low:g} {high:g}
setplot noise1
wrdata regulator.txt onoise_spectrum
.endc
.end
"""


def regulator_noise(corner, vctrl, point):
    folder = corner.folder / "regulator"
    text, seconds = ngspice.run_timed(regulator_deck(dataclasses.replace(corner, folder=folder), vctrl, point),
                                      folder, "regulator")
    found = re.search(r"^v\(vreg\)\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise MeasurementError("the regulator noise deck printed no vreg")
    if abs(float(found.group(1)) - point["vreg"]) > 5e-3:
        raise MeasurementError(f"the regulator noise deck sits at vreg {float(found.group(1)):.4f} V, "
                               f"the ring run at {point['vreg']:.4f} V")
    frequency, psd = spectrum(folder / "regulator.txt")
    return frequency, psd, seconds


# -----------------------------------------------------------------------------
# Combination
# -----------------------------------------------------------------------------

def ring_phase_noise(grid, frequency, psd, devices, coefficients, phases):
    """S_phi of the free-running ring on grid: every device, and its white part alone."""
    total, white_only = np.zeros_like(grid), np.zeros_like(grid)
    for index, (_, _, drain, *_) in enumerate(devices):
        h = isf.evaluate(coefficients[drain], phases)
        density = np.array([noise.loglog(grid, frequency, values) for values in psd[index]])
        white = psd[index][:, -1]
        total += noise.ring_device(grid, h, density, white)
        white_only += noise.ring_device(grid, h, np.repeat(white[:, None], grid.size, axis=1), white)
    return total, white_only


def output_sources(grid, loop, ring, vreg, sources):
    """S_phi at the output of every source on grid."""
    transfer = noise.transfers(loop, grid)
    reference_rate = loop.f_ref
    pump = sources["pump"]
    duty = pump["on_time_s"] * reference_rate
    pump_psd = noise.loglog(grid, pump["frequency"], pump["current_psd"])
    pump_white = pump["current_psd"][-1]
    flicker = np.maximum(pump_psd - pump_white, 0.0)
    pump_gated = duty * pump_white + duty ** 2 * flicker
    filter_psd = noise.loglog(grid, sources["filter"]["frequency"], sources["filter"]["vctrl_psd"])
    edges = sources["edges"]
    reference = sum(noise.edges(grid, edges[name], reference_rate)
                    for name in ("pfd", "divider", "reference", "pump_switch"))
    return {
        "ring":      ring * transfer["oscillator"],
        "regulator": vreg * transfer["oscillator"],
        "filter":    filter_psd * transfer["control"],
        "pump":      pump_gated * transfer["pump"],
        "edges at the PFD": reference * transfer["reference"],
        "level restore": noise.edges(grid, edges["lvlrest"], CARRIER) * transfer["oscillator"],
        "output buffer": noise.edges(grid, edges["outbuf"], CARRIER) * transfer["output"],
    }


# -----------------------------------------------------------------------------
# Whole estimate
# -----------------------------------------------------------------------------

def block_sources(corner, rc, vctrl, band):
    """Noise of the pump, filter and edge paths (benches/noise_sources.py)."""
    import noise_sources
    sweep = np.logspace(np.log10(NOISE_SWEEP[0]), np.log10(NOISE_SWEEP[1]),
                        int(round(np.log10(NOISE_SWEEP[1] / NOISE_SWEEP[0]) * NOISE_SWEEP[2])) + 1)
    folder = dataclasses.replace(corner, folder=corner.folder / "blocks")
    return {"pump": noise_sources.pump_noise(folder, rc, vctrl, sweep),
            "filter": noise_sources.filter_noise(folder, rc, vctrl, sweep),
            "edges": noise_sources.edge_jitter(folder, band, vctrl)}


def estimate(corner, band, vctrl, rc, loop_for, jobs=2):
    """Phase noise by source and jitter at the point (band, vctrl).

    loop_for(kvco) gives the linear loop at the point for the ring's measured
    gain. Returns the figures and the data of the plot."""
    devices = ring_devices(corner.netlist.read_text())
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        sensitivity_job = pool.submit(isf_run, corner, band, vctrl)
        point_job = pool.submit(point_runs, corner, band, vctrl)
        blocks_job = pool.submit(block_sources, corner, rc, vctrl, band)
        point, point_seconds = point_job.result()
        regulator_job = pool.submit(regulator_noise, corner, vctrl, point)
        sensitivity = sensitivity_job.result()
        blocks = blocks_job.result()
        regulator_frequency, regulator_psd, regulator_seconds = regulator_job.result()
    phases = (np.arange(BIAS_PHASES) + 0.5) / BIAS_PHASES
    biases = bias_points(sensitivity["plain"], sensitivity["reference"], phases)
    frequency, psd, device_seconds = device_noise(corner, devices, biases)

    grid = noise.offsets()
    ring, ring_white = ring_phase_noise(grid, frequency, psd, devices, sensitivity["coefficients"], phases)
    vreg = noise.supply(grid, noise.loglog(grid, regulator_frequency, regulator_psd), point["k_vreg"])
    loop = loop_for(point["kvco"])
    sources = output_sources(grid, loop, ring, vreg, blocks)
    result = noise.budget(grid, sources, CARRIER)
    at_1mhz = int(np.argmin(np.abs(grid - 1e6)))
    parts = {name: isf_parts(values) for name, values in sensitivity["coefficients"].items()}
    cpu = (sensitivity["seconds"] + point_seconds + regulator_seconds + device_seconds
           + blocks["pump"].get("cpu_seconds", 0) + blocks["filter"].get("cpu_seconds", 0)
           + blocks["edges"].get("cpu_seconds", 0))
    figures = {
        "jitter_ps": result["total_s"] * 1e12,
        "ring_free_dbc_1mhz": 10 * np.log10(ring[at_1mhz] / 2),
        "ring_white_dbc_1mhz": 10 * np.log10(ring_white[at_1mhz] / 2),
        "regulator_free_dbc_1mhz": 10 * np.log10(vreg[at_1mhz] / 2),
        "isf_rms_rad_per_fc": np.mean([rms for rms, _ in parts.values()]) * 1e-15,
        "isf_dc_rad_per_fc": np.mean([dc for _, dc in parts.values()]) * 1e-15,
        "isf_even_share": sensitivity["even_share"],
        "ring_ghz": 1e-9 / sensitivity["period"],
        "kvco_ghz_per_v": point["kvco"] / 1e9,
        "kvreg_ghz_per_v": point["k_vreg"] / 1e9,
        "vreg_v": point["vreg"],
        "jitter_cpu_minutes": cpu / 60,
    }
    for name, value in result["jitter_s"].items():
        figures[f"jitter_{slug(name)}_ps"] = value * 1e12
    for name, value in result["share_pct"].items():
        figures[f"share_{slug(name)}_pct"] = value
    return figures, {"grid": grid, "sources": sources, "total": sum(sources.values())}


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def plot(path, data, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    grid = data["grid"]
    for name, values in data["sources"].items():
        axes.semilogx(grid, 10 * np.log10(values / 2), label=name)
    axes.semilogx(grid, 10 * np.log10(data["total"] / 2), "k--", linewidth=1.5, label="total")
    axes.set_xlabel("offset from 7.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    axes.set_ylim(bottom=max(-200, np.floor(10 * np.log10(np.min(data["total"]) / 2) / 10) * 10 - 40))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Design bench: the point from the committed plant table
# -----------------------------------------------------------------------------

def main():
    import parameters
    import tworun
    corner = ngspice.corner()
    calibration = tworun.calibration_from_model(corner)
    params = calibration["params"]
    k = parameters.rc_factor(calibration["rc"])

    def loop_for(kvco):
        return loopgain.Loop(icp=params["icp_unit_a"] * k, r=params["r_ohm"] * params["rscale"] / k,
                             c1=params["c1_f"] * params["cscale"], c2=params["c2_f"] * params["cscale"],
                             kvco=kvco, n=N_DIV, f_reg=params["regulator_pole_hz"], f_ref=params["f_ref"])

    print(f"# point from {calibration['source']}: band {calibration['band']}, "
          f"vctrl {calibration['vctrl']:.4f} V, rc {calibration['rc']}")
    figures, data = estimate(corner, calibration["band"], calibration["vctrl"], calibration["rc"], loop_for)
    plot(corner.folder / "phase_noise.png", data, f"phase noise by source, {corner.name}, N = {N_DIV}")
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, isf.MeasurementError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
