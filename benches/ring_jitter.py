# =============================================================================
# ring_jitter.py    Ring phase noise from a seeded noise transient
# =============================================================================

import concurrent.futures
import re
import resource
import sys

import numpy as np

import lockmeasure
import ngspice
import osc
import tworun

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

SEEDS         = (101, 102, 103, 104, 105, 106, 107, 108)
CYCLES        = 300
STEPS_A_CYCLE = 200
HOLD_STEPS    = 3              # trrandom holds each value for this many steps
T_SETTLE      = 15e-9          # regulator settled under the ring's load
BIAS_POINTS   = 32             # .noise points over one cycle
WHITE_AT      = 1e9            # white level read here
FLAT_AT       = 10e9           # and compared with the level here
FLAT_SPAN     = 0.05           # largest share by which the two may differ
SENSE         = 1e-3           # drain sense resistor (ohm)
OFFSET        = 1e6            # phase noise read at this offset
K_MAX         = 60             # longest delay in the slope fit, cycles
SIGMA_AT      = (1, 2, 5, 10, 20, 50, 100)
JOBS          = 2

SAVED = ("v(ck)", "v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(vload)")


class JitterError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Ring devices from the netlist
# -----------------------------------------------------------------------------

def subckt(text, name):
    """Lines of one .subckt block, the .subckt and .ends lines included."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise JitterError(f"no .subckt {name} in the netlist")
    return found.group(0).splitlines()


def inverter_devices(lines):
    """Ring inverter devices as (name, drain, gate, source, bulk, model and parameters).

    A stage device has its gate and drain on internal ring nodes and its
    source on a supply port, which leaves out the band switches and the
    output buffer."""
    ports = lines[0].split()[2:]
    supplies = ports[:2]
    devices = []
    for line in lines[1:]:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Nn":
            continue
        name, drain, gate, source, bulk = words[:5]
        if gate in ports or drain in ports or source not in supplies:
            continue
        devices.append((name, drain, gate, source, bulk, " ".join(words[5:])))
    if len(devices) != 6:
        raise JitterError(f"{len(devices)} ring inverter devices found, 6 expected")
    return devices


# -----------------------------------------------------------------------------
# Stage phase
# -----------------------------------------------------------------------------

def stage_scale(gate, drain):
    """Centre and half swing of a stage's gate and drain over a cycle."""
    gate, drain = np.asarray(gate, float), np.asarray(drain, float)
    scale = []
    for wave in (gate, drain):
        low, high = float(np.min(wave)), float(np.max(wave))
        if not high - low > 1e-3:
            raise JitterError(f"a ring node swings only {1e3 * (high - low):.3f} mV")
        scale += [(high + low) / 2, (high - low) / 2]
    return tuple(scale)


def stage_angle(gate, drain, scale):
    """Angle (rad, -pi to pi) of a stage's gate and drain voltages around their centre.

    The half-angle form matches the B-source expression of the noise deck,
    which has no atan2."""
    gate_mid, gate_half, drain_mid, drain_half = scale
    x = (np.asarray(gate, float) - gate_mid) / gate_half
    y = (np.asarray(drain, float) - drain_mid) / drain_half
    return 2 * np.arctan(y / (np.hypot(x, y) + x + 1e-9))


def angle_expression(gate, drain, scale):
    gate_mid, gate_half, drain_mid, drain_half = scale
    x = f"((v({gate}) - {gate_mid:.6g}) / {gate_half:.6g})"
    y = f"((v({drain}) - {drain_mid:.6g}) / {drain_half:.6g})"
    return f"2 * atan({y} / (sqrt({x} * {x} + {y} * {y}) + {x} + 1e-9))"


def level_table(angles, levels):
    """Points (angle, level) sorted over one turn and wrapped past -pi and pi.

    The angle must turn one way through the cycle, once, or the level of a
    phase is not a function of the angle."""
    angles, levels = np.asarray(angles, float), np.asarray(levels, float)
    if angles.size < 4 or angles.shape != levels.shape or not np.all(np.isfinite(levels)):
        raise JitterError("a level table needs four finite points or more")
    turn = np.diff(np.unwrap(np.append(angles, angles[0])))
    if not (np.all(turn > 0) or np.all(turn < 0)):
        raise JitterError("the stage angle does not turn one way through the cycle")
    if not abs(abs(turn.sum()) - 2 * np.pi) < 1e-6:
        raise JitterError("the stage angle does not turn once a cycle")
    order = np.argsort(angles)
    angles, levels = angles[order], levels[order]
    return (np.concatenate([angles[-1:] - 2 * np.pi, angles, angles[:1] + 2 * np.pi]),
            np.concatenate([levels[-1:], levels, levels[:1]]))


# -----------------------------------------------------------------------------
# Device noise
# -----------------------------------------------------------------------------

def white_level(freq, spectrum, at=WHITE_AT, sense=SENSE):
    """Drain current noise (A^2/Hz) at a frequency from a .noise output spectrum (V/sqrt(Hz))."""
    freq, spectrum = np.asarray(freq, float), np.asarray(spectrum, float)
    if freq.ndim != 1 or freq.size < 2 or freq.shape != spectrum.shape or np.any(np.diff(freq) <= 0):
        raise JitterError("noise spectrum must hold two rising frequencies or more")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise JitterError("noise spectrum holds a missing or non-positive value")
    if not freq[0] <= at <= freq[-1]:
        raise JitterError(f"noise spectrum from {freq[0]:.3g} to {freq[-1]:.3g} Hz misses {at:.3g} Hz")
    density = np.exp(np.interp(np.log(at), np.log(freq), np.log(spectrum)))
    return float((density / sense) ** 2)


def noise_deck(corner, device, points, prefix):
    """One device held at each bias point (gate, drain, source volts) in turn."""
    _, _, _, _, _, model = device
    steps = []
    for index, (gate, drain, source) in enumerate(points):
        steps.append(f"alter vg = {gate:.6f}\nalter vd = {drain:.6f}\nalter vs = {source:.6f}\n"
                     f"noise v(d,dsrc) vg dec 10 1e3 1e11\nsetplot noise1\n"
                     f"wrdata {prefix}_{index:02d}.txt onoise_spectrum\ndestroy all")
    control = "\n".join(steps)
    return f"""* ring jitter bench: drain noise of {device[0]} over one cycle
{ngspice.includes(corner)}
vg g 0 dc 0 ac 1
vd dsrc 0 dc 0
vs s 0 dc 0
rs d dsrc {SENSE:g} noisy=0
ndut d g s s {model}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def bias_points(device, cycle):
    """Gate, drain and source voltages of a device at the sampled cycle points."""
    name, drain, gate, source, bulk, _ = device
    if bulk != source:
        raise JitterError(f"{name} has its bulk on {bulk}, not on its source")
    return np.column_stack([cycle[gate], cycle[drain], cycle[source]])


def device_levels(corner, device, points, folder):
    prefix = f"noise_{device[0].lower()}"
    _, cpu = ngspice.run_timed(noise_deck(corner, device, points, prefix), folder, prefix)
    white, flat = [], []
    for index in range(len(points)):
        table = ngspice.table(folder / f"{prefix}_{index:02d}.txt")
        freq, spectrum = table["frequency"], table["onoise_spectrum"]
        white.append(white_level(freq, spectrum, WHITE_AT))
        flat.append(white_level(freq, spectrum, FLAT_AT))
    white, flat = np.array(white), np.array(flat)
    return white, float(np.max(np.abs(white / flat - 1))), cpu


# -----------------------------------------------------------------------------
# Transient deck
# -----------------------------------------------------------------------------

def noisy_ring(lines, devices, tables, scales, hold):
    """The ring subcircuit as ring_noisy, with a held Gaussian current across every stage device.

    trrandom(2 ts td sigma mean) takes the sigma first. A Gaussian held for
    ts has a one-sided density of 2 sigma^2 ts below 1 / ts, so each source
    is scaled by sqrt(S / (2 ts)), with S the device's white level at the
    stage's angle."""
    body = [re.sub(r"^(\.subckt\s+)ring\b", r"\1ring_noisy", lines[0], flags=re.IGNORECASE)]
    body += lines[1:-1]
    body.append("* Stage angles")
    stages = sorted({(gate, drain) for _, drain, gate, _, _, _ in devices})
    for gate, drain in stages:
        body.append(f"bth_{gate} th_{gate} 0 v = {angle_expression(gate, drain, scales[(gate, drain)])}")
    body.append("* Drain noise")
    for device in devices:
        name, drain, gate, source, _, _ = device
        angles, levels = tables[name]
        pairs = ", ".join(f"{angle:.6f}, {level / (2 * hold):.6e}" for angle, level in zip(angles, levels))
        body.append(f"vu_{name} u_{name} 0 dc 0 trrandom(2 {hold:.6e} 0 1 0)")
        body.append(f"bn_{name} {drain} {source} i = {{noise_on}} * v(u_{name}) * "
                    f"sqrt(max(pwl(v(th_{gate}), {pairs}), 0))")
    body.append(lines[-1])
    return "\n".join(body)


def transient_deck(corner, band, vctrl, stop, step, seed, record, ring_text="", noise_on=0, saved=SAVED):
    vdd = corner.vdd
    cell = "ring_noisy" if ring_text else "ring"
    seeding = f"setseed {seed}" if ring_text else ""
    return f"""* ring jitter bench: iref, ldo, ring and lvlrest in one band
{ngspice.includes(corner)}
{ring_text}
.param band={band} vc={vctrl:.6f} noise_on={noise_on}

{osc.circuit(vdd, cell)}
.control
set wr_singlescale
set wr_vecnames
{seeding}
save {" ".join(saved)}
tran {step:.6e} {stop:.9e} 0 {step:.6e}
wrdata {record} {" ".join(saved)}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Edge measurements
# -----------------------------------------------------------------------------

def rising_edges(time, clock, level, start):
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.ndim != 1 or time.shape != clock.shape or time.size < 2:
        raise JitterError("time and clock must be matching arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(clock)) or np.any(np.diff(time) < 0):
        raise JitterError("waveform holds a missing value or time runs back")
    edges = ngspice.crossings(time, clock, level, "rise")
    return edges[edges >= start]


def checked_edges(edge_sets, k_max):
    sets = []
    for edges in edge_sets:
        edges = np.asarray(edges, float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise JitterError("edge times must be finite and rise")
        if edges.size < 2 * k_max + 1:
            raise JitterError(f"{edges.size} edges in a run, {2 * k_max + 1} needed for delays of {k_max} cycles")
        sets.append(edges)
    if not sets:
        raise JitterError("no runs of edges")
    return sets


def delay_spread(edges, k_max):
    """sigma(k) of the k-cycle delay over the start edges of one run, k = 1 .. k_max.

    A drift of the run's frequency adds to this spread, so it serves as the
    noiseless floor and as a raw reading, not as the random jitter."""
    (edges,) = checked_edges([edges], k_max)
    return np.sqrt([np.var(edges[k:] - edges[:-k]) for k in range(1, k_max + 1)])


def aligned(edge_sets, k_max):
    """Runs of one deck cut to a common length, edge i of every run being the same edge."""
    sets = checked_edges(edge_sets, k_max)
    if len(sets) < 2:
        raise JitterError("the spread between seeds needs two runs or more")
    count = min(edges.size for edges in sets)
    stack = np.array([edges[:count] for edges in sets])
    period = (stack[0, -1] - stack[0, 0]) / (count - 1)
    if np.max(np.abs(stack - stack.mean(axis=0))) > period / 4:
        raise JitterError("the runs' edges do not line up to within a quarter period")
    return stack


def accumulated_jitter(edge_sets, k_max):
    """sigma(k) of the k-cycle delay for k = 1 .. k_max, from the spread between seeds.

    For every start edge the variance of the delay is taken over the seeds,
    then averaged over the start edges. Timing common to every seed, such as
    the regulator's drift, drops out."""
    stack = aligned(edge_sets, k_max)
    return np.sqrt([np.mean(np.var(stack[:, k:] - stack[:, :-k], axis=0, ddof=1))
                    for k in range(1, k_max + 1)])


def period_of(edges):
    return (edges[-1] - edges[0]) / (edges.size - 1)


def mean_period(edge_sets):
    periods = [(edges[-1] - edges[0]) / (edges.size - 1) for edges in map(np.asarray, edge_sets)]
    return float(np.mean(periods))


def jitter_slope(sigma, period):
    """c_t (s) and intercept (s^2) of sigma^2(k) = a + c_t k T.

    The intercept takes the edge reading's own error, which adds the same
    variance at every k. The variance of sigma^2(k) grows with k, so the fit
    is weighted by 1 / k^2."""
    sigma = np.asarray(sigma, float)
    if sigma.size < 3 or not np.all(np.isfinite(sigma)) or not period > 0:
        raise JitterError("a slope needs three delays or more and a period")
    delay = np.arange(1, sigma.size + 1) * period
    weight = 1.0 / np.arange(1, sigma.size + 1)
    design = np.column_stack([np.ones(sigma.size), delay]) * weight[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(design, sigma ** 2 * weight, rcond=None)
    return float(slope), float(intercept)


def phase_noise_dbc(c_t, carrier, offset):
    """Single-sideband phase noise (dBc/Hz) of white timing noise c_t at an offset.

    The excess time x(t) is a random walk with var(x(t + tau) - x(t)) = c_t tau,
    so phi = 2 pi f0 x has a two-sided density (2 pi f0)^2 c_t / (2 pi f)^2,
    the density of a Wiener process of that diffusion. L(f) is half the
    one-sided density, which is the two-sided one: f0^2 c_t / f^2. This is
    the tail of the Lorentzian, valid for f well above pi f0^2 c_t."""
    if not c_t > 0 or not carrier > 0 or not offset > 0:
        raise JitterError(f"c_t {c_t:.3g} s, carrier {carrier:.3g} Hz and offset {offset:.3g} Hz must be positive")
    return float(10 * np.log10(carrier ** 2 * c_t / offset ** 2))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def one_cycle(wave, columns, level):
    """Node voltages at BIAS_POINTS evenly spaced times of the last whole cycle."""
    time = wave["time"]
    edges = ngspice.crossings(time, wave["v(ck)"], level, "rise")
    if edges.size < 2:
        raise JitterError("fewer than two clock edges in the noiseless run")
    start, stop = edges[-2], edges[-1]
    times = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    cycle = {node: np.interp(times, time, wave[column]) for node, column in columns.items()}
    return cycle


def run_transient(args):
    corner, deck_text, name, record, stop = args
    _, cpu = ngspice.run_timed(deck_text, corner.folder, name)
    wave = ngspice.table(corner.folder / record, stop=stop)
    return rising_edges(wave["time"], wave["v(ck)"], corner.vdd / 2, 0.0), cpu


def main():
    corner = ngspice.corner()
    folder = corner.folder
    calibration = tworun.calibration_from_model(corner)
    band = calibration["band"]
    vctrl = tworun.settled_lock(corner, band, calibration["vctrl"])
    print(f"# band {band} from {calibration['source']}; vctrl {vctrl:.5f} V from the settled lock search "
          f"started at the model's {calibration['vctrl']:.5f} V")

    period_guess = 1 / tworun.F_OUT
    step = period_guess / STEPS_A_CYCLE
    hold = HOLD_STEPS * step
    stop = T_SETTLE + (CYCLES + 1) * period_guess

    # Noiseless run, same deck with the sources at zero
    lines = subckt(corner.netlist.read_text(), "ring")
    devices = inverter_devices(lines)
    ports = lines[0].split()[2:]
    columns = {"n1": "v(xring.n1)", "n2": "v(xring.n2)", "n3": "v(xring.n3)"}
    nodes = {node for device in devices for node in device[1:4]}
    if not nodes <= set(columns) | set(ports[:2]):
        raise JitterError(f"ring nodes {sorted(nodes)} are not all read by the bench")

    # Bias points from a short noiseless run
    short_stop = T_SETTLE + 4 * period_guess
    bias_text = transient_deck(corner, band, vctrl, short_stop, step, 0, "bias.txt")
    _, cpu_bias = ngspice.run_timed(bias_text, folder, "bias")
    wave = ngspice.table(folder / "bias.txt", stop=short_stop)
    cycle = one_cycle(wave, {**columns, ports[0]: "v(vload)"}, corner.vdd / 2)
    cycle[ports[1]] = np.zeros(BIAS_POINTS)

    # .noise of every device at every point, white level against stage angle
    tables, scales, flatness, cpu_noise, mean_levels = {}, {}, 0.0, 0.0, {}
    for device in devices:
        name, drain, gate, _, _, _ = device
        points = bias_points(device, cycle)
        white, flat, cpu = device_levels(corner, device, points, folder)
        cpu_noise += cpu
        flatness = max(flatness, flat)
        scale = scales.setdefault((gate, drain), stage_scale(cycle[gate], cycle[drain]))
        tables[name] = level_table(stage_angle(cycle[gate], cycle[drain], scale), white)
        mean_levels[name] = float(np.mean(white))
        print(f"# {name}: white drain noise over the cycle {np.sqrt(white.min()):.3e} to "
              f"{np.sqrt(white.max()):.3e} A/sqrt(Hz), mean {mean_levels[name]:.3e} A^2/Hz")
    if flatness > FLAT_SPAN:
        raise JitterError(f"device noise at {WHITE_AT:.3g} Hz differs from {FLAT_AT:.3g} Hz by "
                          f"{100 * flatness:.1f} %, so it is not white there")
    ring_text = noisy_ring(lines, devices, tables, scales, hold)

    # Noiseless and noisy transients, two at a time
    jobs = [(corner, transient_deck(corner, band, vctrl, stop, step, SEEDS[0], "quiet.txt", ring_text,
                                    noise_on=0, saved=("v(ck)",)), "quiet", "quiet.txt", stop)]
    for seed in SEEDS:
        record = f"seed_{seed}.txt"
        jobs.append((corner, transient_deck(corner, band, vctrl, stop, step, seed, record, ring_text,
                                            noise_on=1, saved=("v(ck)",)), f"seed_{seed}", record, stop))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run_transient, jobs))
    (quiet, cpu_quiet), noisy = results[0], results[1:]
    cpu_runs = [cpu for _, cpu in noisy]

    # Edges from the settled part, the same edges in every run
    first = int(np.searchsorted(quiet, T_SETTLE))
    stack = aligned([quiet] + [edges for edges, _ in noisy], CYCLES // 2)[:, first:]
    quiet, edge_sets = stack[0], list(stack[1:])

    # Figures
    k_max = max(SIGMA_AT)
    period = mean_period(edge_sets)
    sigma = accumulated_jitter(edge_sets, k_max)
    raw = np.mean([delay_spread(edges, k_max) ** 2 for edges in edge_sets], axis=0) ** 0.5
    floor = delay_spread(quiet, k_max)
    c_t, intercept = jitter_slope(sigma[:K_MAX], period)
    figures = {
        "band": band, "vctrl_v": vctrl, "freq_ghz": 1e-9 / period,
        "step_ps": step * 1e12, "hold_ps": hold * 1e12, "cycles": quiet.size - 1,
        "seeds": len(SEEDS),
        "sigma_cycle_fs": 1e15 * np.sqrt(c_t * period),
        "c_t_s": c_t, "intercept_fs2": intercept * 1e30,
        "l_1mhz_dbc": phase_noise_dbc(c_t, 1 / period, OFFSET),
        "quiet_period_drift_ppm": 1e6 * (period_of(quiet[quiet.size // 2:]) / period_of(quiet[:quiet.size // 2 + 1]) - 1),
        "noise_flatness_pct": 100 * flatness,
        "cpu_bias_min": cpu_bias / 60, "cpu_noise_min": cpu_noise / 60,
        "cpu_quiet_min": cpu_quiet / 60, "cpu_seed_max_min": max(cpu_runs) / 60,
    }
    for k in SIGMA_AT:
        figures[f"sigma_{k}_fs"] = sigma[k - 1] * 1e15
        figures[f"raw_sigma_{k}_fs"] = raw[k - 1] * 1e15
        figures[f"quiet_sigma_{k}_fs"] = floor[k - 1] * 1e15
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lockmeasure.MeasureError, osc.MeasurementError, JitterError) as error:
        print(f"ring_jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
