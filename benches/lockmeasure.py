# =============================================================================
# lockmeasure.py    Phase error, settling, lock and spur from edges
# =============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def checked_edges(name, values, least=2):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: need {least} or more finite edge times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times must rise")
    return values


# -----------------------------------------------------------------------------
# Phase error
# -----------------------------------------------------------------------------

def phase_errors(reference, feedback, period):
    """Feedback edge less its nearest reference edge; positive when feedback lags."""
    reference = checked_edges("reference", reference)
    feedback = checked_edges("feedback", feedback)
    index = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(feedback - before < after - feedback, before, after)
    errors = feedback - nearest
    inside = np.abs(errors) < period / 2
    # Edges beyond the reference record are dropped rather than paired far away
    inside &= (feedback > reference[0] - period / 2) & (feedback < reference[-1] + period / 2)
    return nearest[inside], errors[inside]


def closing_offset(times, errors, period, spacing=0.01):
    """Fractional frequency offset over the first divided period, positive when fast.

    times are the reference edges of the first two pairs and errors their
    phase errors. The pairs must be one reference period apart."""
    times = checked_edges("times", times)
    errors = np.asarray(errors, float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must match times and be finite")
    if not period > 0:
        raise MeasureError("reference period must be positive")
    gap = times[1] - times[0]
    if abs(gap / period - 1) > spacing:
        raise MeasureError(f"first two pairs are {gap * 1e9:.3f} ns apart, not one reference period")
    return float(-(errors[1] - errors[0]) / gap)


def settling(times, errors, tolerance, hold):
    """Time from which every error stays within tolerance of the final value.

    The final value is the mean of the last `hold` errors. Returns (settle time,
    final value, settled count), or None for the time when fewer than `hold`
    errors after the settle point stay inside.
    """
    times = checked_edges("times", times, hold + 1)
    errors = np.asarray(errors, float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must match times and be finite")
    final = errors[-hold:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    count = errors.size - first
    if count < hold:
        return None, final, count
    return times[first], final, count


def period_error_ppm(times, errors, period):
    """Mean divided-period error over a settled run, from the slope of the phase error."""
    times = checked_edges("times", times, 3)
    slope = np.polyfit(times - times[0], np.asarray(errors, float), 1)[0]
    return slope * 1e6 if period > 0 else float("nan")


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_dbc(edges, ratio):
    """Reference sideband of an oscillator, from its rising edges in lock.

    The edges are taken over a whole number of reference periods, each holding
    `ratio` oscillator periods. The timing pattern that repeats every reference
    period is averaged, and its first harmonic is the phase modulation at the
    reference frequency: sideband = 20 log10(beta / 2).
    """
    edges = checked_edges("oscillator", edges, 2 * ratio + 1)
    cycles = (edges.size - 1) // ratio
    if cycles < 2:
        raise MeasureError("need two reference periods of oscillator edges")
    edges = edges[: cycles * ratio + 1]
    count = np.arange(edges.size)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    deviation = edges - edges[0] - count * period
    pattern = deviation[:-1].reshape(cycles, ratio).mean(axis=0)
    harmonic = np.fft.rfft(pattern - pattern.mean())[1] * 2 / ratio
    beta = 2 * np.pi * abs(harmonic) / period
    return 20 * np.log10(max(beta / 2, 1e-12))


# -----------------------------------------------------------------------------
# Ten cycles in lock
# -----------------------------------------------------------------------------

def periods_counted(feedback, output):
    """Output edges in each feedback period, from one feedback rise to the next."""
    feedback = checked_edges("feedback", feedback, 2)
    output = checked_edges("output", output, 2)
    if output[0] > feedback[0] or output[-1] < feedback[-1]:
        raise MeasureError("feedback edges lie outside the output record")
    return np.diff(np.searchsorted(output, feedback))


def correction_sign(error, moved, least_error=5e-12, least_move=1e-5):
    """1 when the filter moved the way that cancels the phase error.

    A lagging feedback edge (positive error) must raise vctrl. Errors and
    moves too small to read fail rather than pass."""
    if not (np.isfinite(error) and np.isfinite(moved)):
        raise MeasureError("phase error and filter move must be finite")
    if abs(error) < least_error:
        raise MeasureError(f"phase error {error * 1e12:.2f} ps is too small to judge the correction")
    if abs(moved) < least_move:
        return 0
    return int(np.sign(error) == np.sign(moved))
