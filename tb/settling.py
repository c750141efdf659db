# =============================================================================
# settling.py    Settling time of the phase error after the band search
# =============================================================================

import math

PERIOD    = 3.2e-9
TOLERANCE = 1e-12             # within 1 ps of the final value
HOLD      = 10                # reference cycles held at the end of the record


def final_phase(phases, hold=HOLD):
    """Median of the last hold samples; every one must be a closed-loop value."""
    tail = phases[-hold:]
    if len(tail) < hold:
        raise ValueError(f"{len(phases)} phase samples, at least {hold} needed")
    if any(value is None or not math.isfinite(value) for value in tail):
        raise ValueError("the record does not end with the loop closed")
    ordered = sorted(tail)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def settle_time(phases, start, period=PERIOD, tolerance=TOLERANCE, hold=HOLD):
    """Seconds from sample start to the first sample after which every later one lies
    within tolerance of the final value; phases holds one value (or None) per period."""
    if not 0 <= start < len(phases):
        raise ValueError(f"search start {start} outside the record of {len(phases)}")
    final = final_phase(phases, hold)
    settled = len(phases)
    for index in range(len(phases) - 1, start - 1, -1):
        value = phases[index]
        if value is None or not math.isfinite(value) or abs(value - final) > tolerance:
            break
        settled = index
    if len(phases) - settled < hold:
        raise ValueError("the phase error is not settled at the end of the record")
    return (settled - start) * period, final
