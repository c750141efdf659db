# =============================================================================
# loopgain.py    Linear phase-domain loop of the Stravik PLL
# =============================================================================

import dataclasses

import numpy as np
from scipy import signal


@dataclasses.dataclass(frozen=True)
class Loop:
    icp: float          # pump current, A
    r: float            # filter series resistor, ohm
    c1: float           # series capacitor, F
    c2: float           # shunt capacitor, F
    kvco: float         # oscillator gain from vctrl, Hz/V
    n: int              # divide ratio
    f_reg: float = np.inf   # regulator pole, or natural frequency with a damping, Hz
    reg_damping: float = None
    f_ref: float = 312.5e6  # reference, Hz


# -----------------------------------------------------------------------------
# Open loop
# -----------------------------------------------------------------------------
#   L(s) = Icp/(2 pi) * Z(s) * 2 pi Kvco / s / N * H(s)
#   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),  Cs = C1 C2 / (C1 + C2)
#   H(s) = 1 / (1 + s/w_reg)                       one regulator pole
#   H(s) = 1 / (1 + 2 zeta s/w_reg + (s/w_reg)^2)  with a damping zeta

def open_loop(loop):
    cs = loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    gain = loop.icp * loop.kvco / loop.n
    numerator = gain * np.array([loop.r * loop.c1, 1.0])
    denominator = np.array([(loop.c1 + loop.c2) * loop.r * cs, loop.c1 + loop.c2, 0.0, 0.0])
    if np.isfinite(loop.f_reg):
        tau = 1 / (2 * np.pi * loop.f_reg)
        if loop.reg_damping is None:
            denominator = np.polymul(denominator, [tau, 1.0])
        else:
            denominator = np.polymul(denominator, [tau ** 2, 2 * loop.reg_damping * tau, 1.0])
    return numerator, denominator


def response(loop, frequency):
    """Open-loop gain at the given frequencies, with the reference sampling delay."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    _, gain = signal.freqs(*open_loop(loop), omega)
    return gain * np.exp(-1j * omega / (2 * loop.f_ref))


def margins(loop):
    """Crossover (Hz), phase margin (deg) and closed-loop -3 dB bandwidth (Hz)."""
    frequency = np.logspace(4, 9.5, 40001)
    gain = response(loop, frequency)
    above = np.nonzero(np.abs(gain) >= 1)[0]
    if above.size == 0 or above[-1] + 1 >= frequency.size:
        raise ValueError("open-loop gain has no unity crossing in range")
    cross = above[-1]
    phase_margin = 180 + np.degrees(np.angle(gain[cross]))
    closed = np.abs(gain / (1 + gain))
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    return frequency[cross], phase_margin, frequency[below[0]]


# -----------------------------------------------------------------------------
# Time-domain responses
# -----------------------------------------------------------------------------
#   E(s) = 1 / (1 + L(s) D(s)) for a step of reference phase
#   D(s) = (1 - s tau/2 + (s tau)^2/12) / (1 + s tau/2 + (s tau)^2/12),  tau = 1 / (2 f_ref)
#
# The half-period sampling delay enters as a second-order Pade term, which
# keeps the response a rational lti. The loop's bandwidth is near 5 MHz, so
# at tau = 1.6 ns the term is within 0.01 % of the step of the exact delay.

def delayed_loop(loop):
    """Open loop with the reference sampling delay, as numerator and denominator."""
    numerator, denominator = open_loop(loop)
    tau = 1 / (2 * loop.f_ref)
    first, second = tau / 2, tau ** 2 / 12
    return np.polymul(numerator, [second, -first, 1.0]), np.polymul(denominator, [second, first, 1.0])


def error_response(loop, times, ramp):
    numerator, denominator = delayed_loop(loop)
    closed = np.polyadd(denominator, numerator)
    if ramp:
        closed = np.polymul(closed, [1.0, 0.0])
    _, values = signal.step(signal.lti(denominator, closed), T=np.asarray(times, float))
    return values


def phase_step(loop, times, initial):
    """Phase error after a step of `initial` seconds at t = 0."""
    return initial * error_response(loop, times, ramp=False)


def phase_ramp(loop, times):
    """Phase error after a unit ramp of reference phase (seconds per second) from t = 0."""
    return error_response(loop, times, ramp=True)
