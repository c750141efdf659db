# =============================================================================
# test_wholeloop.py    Spur and power of the held whole loop
# =============================================================================

import numpy as np
import pytest

import lockmeasure as lm
import tworun
import wholeloop

SUPPLY = 0.7


def record(periods, current, depth=0.0, start=0.0):
    """Output clock at N / T_REF, phase-modulated at the reference rate, and a supply current."""
    period = tworun.T_REF / tworun.N_DIV
    time = np.arange(start, start + periods * tworun.T_REF + 2 * period, period / 200)
    phase = time / period + depth * np.sin(2 * np.pi * time / tworun.T_REF)
    clock = 0.5 * SUPPLY * (1 + np.sin(2 * np.pi * phase))
    return {"time": time, "v(clk_out)": clock, "i(vdd)": np.full(time.size, -current)}


def test_power_known():
    figures = wholeloop.held_figures(record(6, 2e-3), 0.0, SUPPLY)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)


def test_spur_known():
    # depth cycles of phase deviation at the reference rate: beta = 2 pi depth
    for depth in (1e-4, 1e-3):
        spur = wholeloop.held_figures(record(6, 1e-3, depth=depth), 0.0, SUPPLY)["spur_dbc"]
        assert spur == pytest.approx(20 * np.log10(np.pi * depth), abs=0.5)


def test_too_short_fails():
    with pytest.raises(lm.MeasureError):
        wholeloop.held_figures(record(1, 1e-3), 0.0, SUPPLY)
