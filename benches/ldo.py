# =============================================================================
# ldo.py    Regulator transfer and pole from a control step
# =============================================================================

import sys

import numpy as np
from scipy.optimize import curve_fit

import ngspice
import osc

T_STEP    = 4.0e-9         # control step, after the ring and regulator settle
T_STOP    = 16.0e-9
T_BEFORE  = 1.0e-9         # span before the step for the starting values
STEP_V    = 0.02
EDGE      = 20e-12
R_SOURCE  = 100            # vctrl source impedance, near C2 at the pole
MAX_STEP  = 2.5e-12


class MeasurementError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(corner, band, vctrl, record):
    vdd = corner.vdd
    return f"""* regulator step: band {band}, vctrl {vctrl:.4f} V to {vctrl + STEP_V:.4f} V
{ngspice.includes(corner)}
.param band={band}
vldo vdd_ldo 0 {vdd}
vaux vdd 0 {vdd}
vss vss 0 0
{osc.band_bits(vdd)}
vc vc_src 0 pwl(0 {vctrl:.6f} {T_STEP:.4e} {vctrl:.6f} {T_STEP + EDGE:.4e} {vctrl + STEP_V:.6f})
rsrc vc_src vctrl {R_SOURCE}

xiref vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
xldo  vdd_ldo vss vctrl vmid vb ib_ldo vreg ldo
vload vreg vload 0
xring vload vss b0 b1 b2 b3 osc ring
xlr   vdd vss vload osc ck lvlrest
cck   ck 0 {osc.C_CK:g}
bstart vss vreg i = {osc.HELD_EXCESS} * i(vload) * max(0, 1 - time / 10p)

* Bias consumers stand in as their diode inputs
nd_cp  ib_cp  ib_cp  vss vss nmos_lvt nfin=2 l=20n
nd_pre ib_pre ib_pre vss vss nmos_lvt nfin=2 l=20n
nd_mpm ib_mpm ib_mpm vss vss nmos_lvt nfin=2 l=20n
nd_mpr ib_mpr ib_mpr vss vss nmos_lvt nfin=2 l=20n

* Ring start, regulator start and operating point as in the oscillator bench
.ic v(xring.n1)=0.05
.option method=trap rshunt=1e12 gminsteps=0
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(vreg)
tran {MAX_STEP:.3e} {T_STOP:.3e} 0 {MAX_STEP:.3e}
wrdata {record} v(ck) v(vreg)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def instantaneous(rises):
    """Frequency of each period between rising edges, at its midpoint."""
    rises = np.asarray(rises, float)
    if rises.ndim != 1 or rises.size < 3 or np.any(np.diff(rises) <= 0):
        raise MeasurementError("need three or more rising edges in order")
    return 0.5 * (rises[1:] + rises[:-1]), 1 / np.diff(rises)


def second_order(t, start, change, natural, damping):
    """Underdamped second-order step response from t = 0."""
    t = np.maximum(np.asarray(t, float), 0.0)
    ringing = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * t)
    shape = np.cos(ringing * t) + damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * t)
    return start + change * (1 - decay * shape)


def step_fit(times, values, step_time, before):
    """Start, change, natural frequency (rad/s) and damping of a step response.

    Samples within `before` ahead of the step give the start; samples after it
    are fitted to an underdamped second-order response."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError("times and values must match and be finite")
    ahead = (times > step_time - before) & (times < step_time)
    after = times > step_time
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(after) < 8:
        raise MeasurementError("too few samples on either side of the step")
    start = values[ahead].mean()
    tail = values[after][-max(3, np.count_nonzero(after) // 5):].mean()
    if abs(tail - start) < 1e-6 * max(abs(start), 1e-30):
        raise MeasurementError("the step moved nothing")
    model = lambda t, change, natural, damping: second_order(t - step_time, start, change, natural, damping)
    span = times[after][-1] - step_time
    guess = (tail - start, 20 / span, 0.5)
    try:
        (change, natural, damping), _ = curve_fit(
            model, times[after], values[after], p0=guess,
            bounds=([-np.inf, 1 / span, 0.02], [np.inf, 1e3 / span, 0.995]), maxfev=8000)
    except RuntimeError as error:
        raise MeasurementError(f"step response does not fit: {error}") from None
    residual = values[after] - model(times[after], change, natural, damping)
    if np.sqrt(np.mean(residual ** 2)) > 0.2 * abs(change):
        raise MeasurementError("step response fits a second-order response poorly")
    return float(start), float(change), float(natural), float(damping)


def equivalent_pole(natural, damping):
    """Single pole (Hz) of the same low-frequency phase lag, 2 zeta / wn."""
    if natural <= 0 or damping <= 0:
        raise MeasurementError("natural frequency and damping must be positive")
    return natural / (2 * damping) / (2 * np.pi)


def measure(corner, band, vctrl):
    """Regulator gain (vreg per vctrl), poles and oscillator gain (Hz/V) at a band."""
    folder = corner.folder / f"ldo_b{band:02d}"
    record = "ldo_step.txt"
    ngspice.run(deck(corner, band, vctrl, record), folder, "ldo_step")
    wave = ngspice.table(folder / record, stop=T_STOP)
    time = wave["time"]
    rises = ngspice.crossings(time, wave["v(ck)"], corner.vdd / 2, "rise")
    rises = rises[rises > T_STEP - T_BEFORE - 0.3e-9]
    middle, frequency = instantaneous(rises)
    start, change, natural, damping = step_fit(middle, frequency, T_STEP + EDGE / 2, T_BEFORE)
    ahead = (time > T_STEP - T_BEFORE) & (time < T_STEP)
    tail = time > T_STOP - 1.5e-9
    vreg_change = wave["v(vreg)"][tail].mean() - wave["v(vreg)"][ahead].mean()
    return {
        "regulator_gain": vreg_change / STEP_V,
        "regulator_pole_hz": equivalent_pole(natural, damping),
        "regulator_natural_hz": natural / (2 * np.pi),
        "regulator_damping": damping,
        "step_kvco_hz_per_v": change / STEP_V,
        "step_freq_hz": start,
    }


def main():
    corner = ngspice.corner()
    vmid = corner.vdd / 2
    _, freq, _ = osc.tuning(corner, grid=[vmid])
    band = int(np.argmin(np.abs(freq[:, 0] - osc.TARGET_GHZ)))
    figures = measure(corner, band, vmid)
    ngspice.report({"band": band, **figures})


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"ldo: {error}", file=sys.stderr)
        sys.exit(1)
