# =============================================================================
# noise.py    Phase noise by source and integrated jitter
# =============================================================================

import numpy as np

import loopgain

# Every spectral density here is one-sided: S_phi in rad^2/Hz, S_i in A^2/Hz,
# S_v in V^2/Hz. Single-sideband phase noise is L = S_phi / 2.

BAND = (10e3, 100e6)      # integration band, Hz
GRID_POINTS = 601


def offsets(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def loglog(frequency, grid, values):
    """values (positive) on grid, at frequency, by straight lines in log-log."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if grid.ndim != 1 or values.shape != grid.shape or grid.size < 2:
        raise ValueError("a spectrum needs matching frequency and value arrays of two points or more")
    if np.any(np.diff(grid) <= 0) or not np.all(values > 0) or not np.all(np.isfinite(values)):
        raise ValueError("a spectrum needs rising frequencies and positive finite values")
    frequency = np.asarray(frequency, float)
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ValueError(f"spectrum from {grid[0]:.3g} to {grid[-1]:.3g} Hz does not cover "
                         f"{frequency.min():.3g} to {frequency.max():.3g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


# -----------------------------------------------------------------------------
# Free-running ring
# -----------------------------------------------------------------------------
#   phi'(t) = h(t) i(t),  h in rad/C from the kicks, i a device's noise current
#   S_i(f, t) = S_i(f) at the bias of phase t: cyclostationary
#   (2 pi f)^2 S_phi(f) = <h sqrt(S_i(f, t))>^2                 near dc, flicker and white
#                       + <h^2 S_w(t)> - <h sqrt(S_w(t))>^2      white folded from n f0 +- f
# <> is the mean over the cycle, S_w the white level.

def ring_device(frequency, h, psd, white):
    """S_phi (rad^2/Hz) of one device.

    h: sensitivity of the device's drain node at M phases of a cycle (rad/C).
    psd: its drain noise current (A^2/Hz) at those phases, shape (M, len(frequency)).
    white: its white level at those phases (A^2/Hz)."""
    h, psd, white = np.asarray(h, float), np.asarray(psd, float), np.asarray(white, float)
    frequency = np.asarray(frequency, float)
    if psd.shape != (h.size, frequency.size) or white.shape != h.shape:
        raise ValueError(f"device noise of shape {psd.shape} does not fit {h.size} phases "
                         f"and {frequency.size} frequencies")
    if np.any(psd < 0) or np.any(white < 0):
        raise ValueError("a noise density is negative")
    near_dc = np.mean(h[:, None] * np.sqrt(psd), axis=0) ** 2
    folded = np.mean(h ** 2 * white) - np.mean(h * np.sqrt(white)) ** 2
    return (near_dc + folded) / (2 * np.pi * frequency) ** 2


def supply(frequency, psd_vreg, k_vreg):
    """S_phi of a noise voltage on vreg, k_vreg the ring's frequency gain (Hz/V)."""
    return k_vreg ** 2 * np.asarray(psd_vreg, float) / np.asarray(frequency, float) ** 2


def edges(frequency, sigma, rate):
    """S_phi at the edges' own frequency of white timing jitter sigma (s rms an
    edge) sampled at rate (Hz), flat to rate / 2."""
    return np.full(np.shape(frequency), (2 * np.pi * rate) ** 2 * 2 * sigma ** 2 / rate)


# -----------------------------------------------------------------------------
# Loop transfers to the output phase
# -----------------------------------------------------------------------------

def transfers(loop, frequency):
    """|transfer|^2 from each kind of source to the output phase.

    oscillator: phase at the oscillator (ring, vreg, level restore)
    control:    open-loop voltage at vctrl (filter's own noise), V
    pump:       current into the filter, A
    reference:  phase at the PFD, in reference radians (reference path, PFD, divider)
    output:     phase after the loop (output buffer)"""
    f = np.asarray(frequency, float)
    s = 2j * np.pi * f
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    impedance = (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2) * (1 + s * loop.r * cs))
    regulator = np.ones_like(s)
    if np.isfinite(loop.f_reg):
        tau = 1 / (2 * np.pi * loop.f_reg)
        if loop.reg_damping is None:
            regulator = 1 / (1 + s * tau)
        else:
            regulator = 1 / (1 + 2 * loop.reg_damping * s * tau + (s * tau) ** 2)
    oscillator_gain = 2 * np.pi * loop.kvco * regulator / s
    gain = loop.icp / (2 * np.pi) * impedance * oscillator_gain / loop.n
    gain = gain * np.exp(-s / (2 * loop.f_ref))
    error = 1 / (1 + gain)
    return {
        "oscillator": np.abs(error) ** 2,
        "control":    np.abs(oscillator_gain * error) ** 2,
        "pump":       np.abs(impedance * oscillator_gain * error) ** 2,
        "reference":  np.abs(loop.n * gain * error) ** 2,
        "output":     np.ones_like(f),
    }


def open_loop_check(loop, frequency):
    """Largest relative difference between the gain above and loopgain.response."""
    f = np.asarray(frequency, float)
    ours = 1 / np.sqrt(transfers(loop, f)["oscillator"])
    theirs = np.abs(1 + loopgain.response(loop, f))
    return float(np.max(np.abs(ours - theirs) / theirs))


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def integrate(frequency, s_phi):
    """Integrated phase variance (rad^2) over the grid, trapezoids in log f."""
    frequency, s_phi = np.asarray(frequency, float), np.asarray(s_phi, float)
    if frequency.shape != s_phi.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("integration needs a rising grid and matching densities")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise ValueError("a phase noise density is negative or not finite")
    return float(np.trapezoid(s_phi * frequency, np.log(frequency)))


def jitter(frequency, s_phi, carrier):
    """rms jitter (s) of an output phase noise density at the carrier."""
    return np.sqrt(integrate(frequency, s_phi)) / (2 * np.pi * carrier)


def budget(frequency, sources, carrier):
    """Jitter of every source and of their sum, and each source's share (%) of
    the total variance. sources: name -> S_phi at the output on the grid."""
    if not sources:
        raise ValueError("no noise sources")
    variance = {name: integrate(frequency, values) for name, values in sources.items()}
    total = sum(variance.values())
    if not total > 0:
        raise ValueError("the sources integrate to no phase noise")
    return {
        "total_s": np.sqrt(total) / (2 * np.pi * carrier),
        "jitter_s": {name: np.sqrt(value) / (2 * np.pi * carrier) for name, value in variance.items()},
        "share_pct": {name: 100 * value / total for name, value in variance.items()},
    }
