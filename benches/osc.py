# =============================================================================
# osc.py    Oscillator bands over the control window
# =============================================================================

import sys

import numpy as np

import ngspice

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

BANDS       = 16
WINDOW      = (0.2, 0.8)       # control window as a share of vdd
GRID_POINTS = 5                # vctrl points across the window, vmid included
T_STOP      = 6e-9             # read from T_STOP / 2 in two equal windows
T_LONG      = 12e-9            # slow or unsettled points
MAX_STEP    = 2.5e-12
MIN_EDGES   = 2                # rising edges in each read window
PERIOD_SPAN = 0.03             # largest period deviation from the mean
SETTLED_PCT = 0.05             # largest change between the two read windows
HELD_EXCESS = 0.43             # share of the held ring's current that the running ring does not draw
R_SOURCE    = 1e3              # vctrl source impedance
C_CK        = 3e-15            # prescaler gates and output buffer input
TARGET_GHZ  = 7.5


class MeasurementError(ValueError):
    pass


class NotSettled(MeasurementError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def vctrl_grid(vdd, points=GRID_POINTS):
    low, high = WINDOW
    return np.linspace(low * vdd, high * vdd, points)


def band_bits(vdd):
    """Sources for b0..b3 from the parameter band, each 0 or vdd."""
    return "\n".join(
        f"vb{i} b{i} 0 {{ (floor(band / {2 ** i}) - 2 * floor(band / {2 ** (i + 1)})) * {vdd} }}"
        for i in range(4))


def circuit(vdd, ring="ring"):
    """Regulated ring with its reference and level restore, vctrl from parameter vc."""
    return f"""* Supplies: the regulator's own, so its current is the ring's
vldo vdd_ldo 0 {vdd}
vaux vdd 0 {vdd}
vss vss 0 0

{band_bits(vdd)}
vc vc_src 0 {{vc}}
rsrc vc_src vctrl {R_SOURCE:g}

xiref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
xldo  vdd_ldo vss vctrl vmid vb ib_ldo vreg ldo
vload vreg vload 0
xring vload vss b0 b1 b2 b3 osc {ring}
xlr   vdd vss vload osc ck lvlrest
cck   ck 0 {C_CK:g}

* Regulator started under the running load. At the operating point the
* ring, one node held low, draws about 1.75 times its running current from
* vreg, and the regulator rings for some 10 ns after that load step. This
* source carries the excess at the operating point and is off 10 ps later.
bstart vss vreg i = {HELD_EXCESS} * i(vload) * max(0, 1 - time / 10p)

* Bias consumers stand in as their diode inputs
nd_cp  ib_cp  ib_cp  vss vss nmos_lvt nfin=2 l=20n
nd_pre ib_pre ib_pre vss vss nmos_lvt nfin=2 l=20n
nd_mpm ib_mpm ib_mpm vss vss nmos_lvt nfin=2 l=20n
nd_mpr ib_mpr ib_mpr vss vss nmos_lvt nfin=2 l=20n

* One ring node held low at the operating point starts the ring at t = 0.
* That operating point needs stepping, and gmin stepping can pass through a
* singular matrix, which voids the run. Source stepping is used instead, with
* a 1 Tohm shunt on every node and the held node at 50 mV rather than 0 V.
.ic v(xring.n1)=0.05

.option method=trap rshunt=1e12 gminsteps=0
"""


def deck(corner, runs):
    """runs: list of (band, vctrl, stop time, record file)."""
    vdd = corner.vdd
    steps = []
    for band, vctrl, stop, record in runs:
        steps.append(f"alterparam band={band}\nalterparam vc={vctrl:.6f}\nreset\n"
                     f"tran {MAX_STEP:.3e} {stop:.3e} 0 {MAX_STEP:.3e}\n"
                     f"wrdata {record} v(ck) v(vreg) i(vldo) i(vaux)")
    control = "\n".join(steps)
    return f"""* osc bench: iref, ldo, ring and lvlrest over bands and vctrl
{ngspice.includes(corner)}
.param band=0 vc={vdd / 2:.6f}

{circuit(vdd)}.control
set wr_singlescale
set wr_vecnames
save v(ck) v(vreg) i(vldo) i(vaux)
{control}
.endc
.end
"""


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def frequency(time, clock, level, start, stop):
    """Mean frequency (Hz) of the rising edges between start and stop."""
    rises = ngspice.crossings(time, clock, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < MIN_EDGES:
        raise MeasurementError(f"{rises.size} rising edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                               f"{MIN_EDGES} needed")
    periods = np.diff(rises)
    mean = (rises[-1] - rises[0]) / (rises.size - 1)
    if np.max(np.abs(periods - mean)) > PERIOD_SPAN * mean:
        raise MeasurementError(f"periods spread from {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps")
    return 1.0 / mean


def read_windows(stop):
    """Earlier and later read windows of a run that ends at stop."""
    return (stop / 2, 3 * stop / 4), (3 * stop / 4, stop)


def settled_frequency(time, clock, level, stop):
    """Frequency (Hz) of the later read window, its change (%) from the
    earlier one, and the whole periods that the later window spans.

    A change beyond SETTLED_PCT means the point has not settled."""
    time = np.asarray(time, float)
    if time.size < 2 or not time[-1] >= stop * (1 - 1e-6):
        raise MeasurementError(f"waveform ends before {stop * 1e9:.2f} ns")
    (start, middle), (_, end) = read_windows(stop)
    early = frequency(time, clock, level, start, middle)
    late = frequency(time, clock, level, middle, end)
    change = 100.0 * (late - early) / late
    if not abs(change) <= SETTLED_PCT:
        raise NotSettled(f"frequency moved {change:+.3f} % from {start * 1e9:.2f}-{middle * 1e9:.2f} ns "
                         f"to {middle * 1e9:.2f}-{end * 1e9:.2f} ns, {SETTLED_PCT} % allowed")
    rises = ngspice.crossings(time, clock, level, "rise")
    rises = rises[(rises >= middle) & (rises <= end)]
    return late, change, (rises[0], rises[-1])


def window_mean(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def long_stop(time, clock, level):
    """Stop time of the second run, with MIN_EDGES rising edges or more in each read window."""
    rises = ngspice.crossings(time, clock, level, "rise")
    if rises.size < 2:
        return T_LONG
    period = np.mean(np.diff(rises))
    stop = min(T_LONG, max(1.5 * T_STOP, 4 * 1.2 * MIN_EDGES * period))
    return np.ceil(stop / 1e-10) * 1e-10


def tuning(corner, bands=range(BANDS), grid=None, reads=None):
    """Frequency table freq[band][point] in GHz over the vctrl grid (V).

    reads, a dict when given, receives the change between the read windows
    (%) and the stop time of every point by (band, index)."""
    grid = vctrl_grid(corner.vdd) if grid is None else np.asarray(grid, float)
    bands = list(bands)
    level = corner.vdd / 2
    points = [(band, index, vctrl) for band in bands for index, vctrl in enumerate(grid)]

    # First pass to T_STOP
    runs = [(band, vctrl, T_STOP, f"osc_b{band:02d}_v{index}.txt") for band, index, vctrl in points]
    ngspice.run(deck(corner, runs), corner.folder, "osc")
    waves, again = {}, []
    for (band, index, vctrl), (_, _, stop, record) in zip(points, runs):
        wave = ngspice.table(corner.folder / record, stop=stop)
        try:
            settled_frequency(wave["time"], wave["v(ck)"], level, stop)
            waves[(band, index)] = (wave, stop)
        except NotSettled:
            again.append(((band, index, vctrl), (band, vctrl, T_LONG, f"osc_b{band:02d}_v{index}_long.txt")))
        except MeasurementError:
            longer = long_stop(wave["time"], wave["v(ck)"], level)
            again.append(((band, index, vctrl), (band, vctrl, longer, f"osc_b{band:02d}_v{index}_long.txt")))

    # Slow or unsettled points once more, longer
    if again:
        ngspice.run(deck(corner, [run for _, run in again]), corner.folder, "osc_long")
        for (band, index, _), (_, _, stop, record) in again:
            waves[(band, index)] = (ngspice.table(corner.folder / record, stop=stop), stop)

    freq = np.zeros((len(bands), grid.size))
    power = {}
    for band, index, vctrl in points:
        wave, stop = waves[(band, index)]
        try:
            hertz, change, (first, last) = settled_frequency(wave["time"], wave["v(ck)"], level, stop)
        except MeasurementError as error:
            raise ngspice.SimulationError(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None
        freq[bands.index(band), index] = hertz / 1e9
        time = wave["time"]
        vreg = window_mean(time, wave["v(vreg)"], first, last)
        ring_current = -window_mean(time, wave["i(vldo)"], first, last)
        aux_current = -window_mean(time, wave["i(vaux)"], first, last)
        power[(band, index)] = (vreg, ring_current, aux_current)
        if reads is not None:
            reads[(band, index)] = (change, stop)
    return grid, freq, power


# -----------------------------------------------------------------------------
# Figures from the table
# -----------------------------------------------------------------------------

def checked(grid, freq):
    grid = np.asarray(grid, float)
    freq = np.asarray(freq, float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("vctrl grid must rise and hold two points or more")
    if freq.ndim != 2 or freq.shape[0] < 2 or freq.shape[1] != grid.size:
        raise ValueError(f"frequency table of shape {freq.shape} does not match {grid.size} vctrl points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequency table holds a missing or non-positive value")
    return grid, freq


def inside(grid, low, high):
    keep = (grid >= low - 1e-9) & (grid <= high + 1e-9)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two vctrl points between {low:.3f} and {high:.3f} V")
    return keep


def band_ranges(grid, freq, low, high):
    grid, freq = checked(grid, freq)
    part = freq[:, inside(grid, low, high)]
    return part.min(axis=1), part.max(axis=1)


def cover(grid, freq, low, high):
    """Lowest and highest frequency of any band inside the window."""
    bottom, top = band_ranges(grid, freq, low, high)
    return float(bottom.min()), float(top.max())


def overlap_min(grid, freq, low, high):
    """Least overlap of frequency-adjacent band ranges, percent of frequency.

    Negative when two adjacent ranges leave a gap."""
    bottom, top = band_ranges(grid, freq, low, high)
    order = np.lexsort((top, bottom))
    bottom, top = bottom[order], top[order]
    reach = np.maximum.accumulate(top)[:-1]
    shared = reach - bottom[1:]
    return float(np.min(100.0 * shared / (0.5 * (reach + bottom[1:]))))


def at_vctrl(grid, freq, vctrl):
    grid, freq = checked(grid, freq)
    if not grid[0] - 1e-9 <= vctrl <= grid[-1] + 1e-9:
        raise ValueError(f"vctrl {vctrl:.3f} V is outside the grid")
    return np.array([np.interp(vctrl, grid, row) for row in freq])


def monotonic(grid, freq, vmid):
    """1 when the frequency at vmid falls with every band code step."""
    column = at_vctrl(grid, freq, vmid)
    return int(np.all(np.diff(column) < 0))


def find_point(grid, freq, target, vmid):
    """Band, vctrl and Kvco (GHz/V) giving the target frequency (GHz).

    Among the bands that reach the target, the one whose vctrl lies nearest
    vmid is taken."""
    grid, freq = checked(grid, freq)
    best = None
    for band, row in enumerate(freq):
        for index in range(grid.size - 1):
            f0, f1 = row[index], row[index + 1]
            if f0 == f1 or not min(f0, f1) <= target <= max(f0, f1):
                continue
            slope = (f1 - f0) / (grid[index + 1] - grid[index])
            vctrl = grid[index] + (target - f0) / slope
            if best is None or abs(vctrl - vmid) < abs(best[1] - vmid):
                best = (band, float(vctrl), float(slope))
    if best is None:
        raise ValueError(f"no band reaches {target:.3f} GHz")
    return best


def operating_point(corner, target_ghz):
    """Band, vctrl (V) and Kvco (GHz/V) at the corner for target_ghz."""
    grid, freq, _ = tuning(corner)
    return find_point(grid, freq, target_ghz, corner.vdd / 2)


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(path, grid, freq, vdd, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 5))
    colours = plt.cm.viridis(np.linspace(0.0, 0.95, len(freq)))
    for band, row in enumerate(freq):
        axes.plot(grid, row, marker=".", color=colours[band], label=f"{band}")
    for share in WINDOW:
        axes.axvline(share * vdd, color="black", linestyle="--", linewidth=0.8)
    for limit in (5.0, 7.5):
        axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring bands, {corner_name}; dashed: control window")
    axes.grid(True)
    axes.legend(title="band", ncol=4, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    corner = ngspice.corner()
    vdd, vmid = corner.vdd, corner.vdd / 2
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd

    reads = {}
    grid, freq, power = tuning(corner, reads=reads)
    plot(corner.folder / "tuning.png", grid, freq, vdd, corner.name)

    cover_low, cover_high = cover(grid, freq, low, high)
    figures = {
        "cover_low_ghz": cover_low,
        "cover_high_ghz": cover_high,
        "overlap_min_pct": overlap_min(grid, freq, low, high),
        "monotonic": monotonic(grid, freq, vmid),
    }

    # Settling margin of the reads, and the points that needed the longer run
    changes = np.array([change for change, _ in reads.values()])
    figures.update({
        "settle_change_max_pct": float(np.max(np.abs(changes))),
        "points_run_long": sum(stop > T_STOP for _, stop in reads.values()),
    })

    # Band 0 and band 15 at vmid, where the band search decides
    at_vmid = at_vctrl(grid, freq, vmid)
    figures.update({"vmid_fastest_ghz": at_vmid[0], "vmid_slowest_ghz": at_vmid[-1]})

    # Kvco and power at the target, from the grid point nearest it. The
    # regulator's own supply also carries about 0.1 mA of OTA current, which
    # ring_power_mw counts as ring current.
    band, vctrl, kvco = find_point(grid, freq, TARGET_GHZ, vmid)
    column = int(np.argmin(np.abs(grid - vctrl)))
    vreg, ring_current, aux_current = power[(band, column)]
    figures.update({
        "target_band": band,
        "target_vctrl_v": vctrl,
        "kvco_ghz_per_v": kvco,
        "vreg_v": vreg,
        "ring_power_mw": vreg * ring_current * 1e3,
        "regulator_power_mw": vdd * ring_current * 1e3,
        "iref_lvlrest_power_mw": vdd * aux_current * 1e3,
    })
    for index, value in enumerate(grid):
        print(f"vctrl {value:.3f} V: " + " ".join(f"{row[index]:6.3f}" for row in freq))
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
