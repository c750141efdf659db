# =============================================================================
# isf.py    Impulse sensitivity of the regulated ring
# =============================================================================

import numpy as np

import ngspice
import osc

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

NODES         = ("n1", "n2", "n3")   # ring nodes, stage outputs
KICKS_A_NODE  = 16
SPACING       = 6                    # ring periods from one kick to the next
SETTLE_PERIODS = 2                   # periods after a kick before its shift is read
KICK_CHARGE   = 5e-15                # C, about 1 % of a node's swing charge
KICK_RISE     = 0.5e-12
KICK_WIDTH    = 1.0e-12
STEPS_A_CYCLE = 200
T_SETTLE      = 14e-9                # regulator settled under the running ring
GOLDEN        = (np.sqrt(5) - 1) / 2
HARMONICS     = 5                    # Fourier terms of the fitted sensitivity
PROBES        = "v(ck) v(xring.n1) v(xring.n2) v(xring.n3) v(vreg) i(vload)"


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Kick schedule
# -----------------------------------------------------------------------------

def schedule(period, start=T_SETTLE, count=KICKS_A_NODE, nodes=NODES, spacing=SPACING):
    """(time, node) of every kick: nodes in turn, phases spread by the golden ratio."""
    kicks = []
    for index in range(count * len(nodes)):
        phase = (index * GOLDEN) % 1.0
        kicks.append((start + (index + 1) * spacing * period + phase * period, nodes[index % len(nodes)]))
    return kicks


def pulse_shape(times):
    """PWL points of a unit pulse at each time, whose integral is one second of
    unit height times KICK_WIDTH + KICK_RISE."""
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} 1",
                   f"{start + KICK_RISE + KICK_WIDTH:.6e} 1", f"{start + 2 * KICK_RISE + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def kick_current():
    return KICK_CHARGE / (KICK_WIDTH + KICK_RISE)


def kick_lines(kicks):
    lines = ["* Kicks"] if kicks else []
    for node in NODES:
        times = [time for time, where in kicks if where == node]
        if not times:
            continue
        lines.append(f"vshape_{node} shape_{node} 0 pwl({pulse_shape(times)})")
        lines.append(f"bkick_{node} xring.{node} 0 i = {{kick}} * v(shape_{node})")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(corner, band, runs, kicks=(), step=None, period=None):
    """Ring with its regulator in band; runs: (vctrl, kick scale, stop, record).

    The kick pulses are in every run, so runs of one deck share their
    breakpoints and differ only by the kick scale."""
    step = period / STEPS_A_CYCLE if step is None else step
    control = "\n".join(
        f"alterparam vc={vctrl:.6f}\nalterparam kick={scale * kick_current():.6e}\nreset\n"
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
        f"wrdata {record} {PROBES}" for vctrl, scale, stop, record in runs)
    vdd = corner.vdd
    return f"""* isf bench: ring and regulator in band {band}, charge kicks
{ngspice.includes(corner)}
.param band={band} vc={vdd / 2:.6f} kick=0

{osc.circuit(vdd)}
{kick_lines(kicks)}

.control
set wr_singlescale
set wr_vecnames
save {PROBES}
{control}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def edge_times(time, value, level, start):
    rises = ngspice.crossings(time, value, level, "rise")
    return rises[rises >= start]


def kick_phases(kicks, reference_rises):
    """Phase (0 to 1) of each kick centre after the reference node's last rising edge."""
    phases = []
    for time, _ in kicks:
        centre = time + KICK_RISE + KICK_WIDTH / 2
        before = np.nonzero(reference_rises <= centre)[0]
        if before.size == 0 or before[-1] + 1 >= reference_rises.size:
            raise MeasurementError(f"kick at {time * 1e9:.3f} ns has no reference period around it")
        first = reference_rises[before[-1]]
        phases.append((centre - first) / (reference_rises[before[-1] + 1] - first))
    return np.asarray(phases)


def kick_shifts(kicks, rises_kicked, rises_plain, period, settle=SETTLE_PERIODS):
    """Edge delay (s) that each kick adds, from the kicked run's edges less the
    plain run's, averaged between kicks once the ring has recovered."""
    if rises_kicked.size != rises_plain.size:
        count = min(rises_kicked.size, rises_plain.size)
        if abs(rises_kicked.size - rises_plain.size) > 1:
            raise MeasurementError(f"{rises_kicked.size} and {rises_plain.size} edges: the runs do not match")
        rises_kicked, rises_plain = rises_kicked[:count], rises_plain[:count]
    delay = rises_kicked - rises_plain
    if np.max(np.abs(delay)) > 0.25 * period:
        raise MeasurementError(f"edges moved {np.max(np.abs(delay)) * 1e12:.2f} ps, a quarter period or more")
    times = [time for time, _ in kicks]
    bounds = [times[0] - (times[1] - times[0])] + times + [rises_plain[-1] + period]
    levels = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        keep = (rises_plain >= start + settle * period) & (rises_plain < end)
        if np.count_nonzero(keep) < 1:
            raise MeasurementError(f"no recovered edge from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
        levels.append(np.mean(delay[keep]))
    return np.diff(levels)


def sensitivity(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases (0 to 1).

    Returns the coefficients [a0, a1, b1, a2, b2, ...]."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise MeasurementError(f"{phases.size} samples for {2 * harmonics + 1} Fourier terms")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sensitivity sample is not finite")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def evaluate(coefficients, phases):
    phases = np.asarray(phases, float)
    result = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * phases)
        result += coefficients[2 * k] * np.sin(2 * np.pi * k * phases)
    return result
