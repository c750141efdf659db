# =============================================================================
# test_pump_linearity.py    Incremental pump current against the DC leg
# =============================================================================

import re

import numpy as np
import pytest

import ngspice
import pump
from test_pump import missing_kit_corner

PS = 1e-12
UP = 40e-6
DOWN = 39e-6
STEPS = np.array([-300, -200, -100, -50, 0, 50, 100, 200, 300]) * PS


def linear_pump(offsets, up=UP, down=DOWN, zero=-0.25e-15):
    offsets = np.asarray(offsets, float)
    return zero + np.where(offsets > 0, up, down) * offsets


# -----------------------------------------------------------------------------
# Incremental current
# -----------------------------------------------------------------------------

def test_incremental_currents_known():
    offsets = np.array([0, 50, 100, 200, 300]) * PS
    charges = np.array([0.0, 2.0, 4.2, 8.6, 13.4]) * 1e-15
    assert pump.incremental_currents(offsets, charges) == pytest.approx([40e-6, 44e-6, 44e-6, 48e-6])


def test_incremental_currents_sort_the_offsets_first():
    offsets = np.array([300, 0, 100, 50, 200]) * PS
    charges = linear_pump(offsets)
    assert pump.incremental_currents(offsets, charges) == pytest.approx(np.full(4, UP))


@pytest.mark.parametrize("offsets, charges", [
    (np.array([0.0]), np.array([0.0])),                            # one offset
    (np.array([0.0, 50 * PS]), np.array([0.0])),                   # lengths differ
    (np.array([0.0, 50 * PS, 50 * PS]), np.zeros(3)),              # offset repeats
    (np.array([0.0, 50 * PS]), np.array([0.0, np.nan])),           # garbled charge
])
def test_incremental_currents_bad_input_fails(offsets, charges):
    with pytest.raises(ValueError):
        pump.incremental_currents(offsets, charges)


# -----------------------------------------------------------------------------
# Linearity of each side
# -----------------------------------------------------------------------------

def test_linear_pump_reads_zero_on_both_sides():
    charges = linear_pump(STEPS)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(0, abs=1e-9)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(0, abs=1e-9)


def test_up_current_rising_through_the_pulse():
    # up current 40 uA at the pulse's start, rising 20 uA over 300 ps
    charges = np.where(STEPS > 0, UP * STEPS + 20e-6 / (2 * 300 * PS) * STEPS ** 2, DOWN * STEPS)
    # last step, 200 to 300 ps: 40 + 20 * 500 / 600 = 56.67 uA
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(41.667, rel=1e-4)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(0, abs=1e-9)


def test_twice_the_current_reads_one_hundred_percent():
    charges = linear_pump(STEPS, up=2 * UP, down=DOWN / 2)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(100)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(50)


def test_swapped_sign_reads_two_hundred_percent():
    charges = -linear_pump(STEPS, zero=0.0)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(200)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(200)


def test_worst_step_in_either_order():
    # one step 3 % high and one 1 % low on each side, read in both orders
    offsets = np.array([0, 50, 100, 200, 300]) * PS
    steps = np.array([1.03, 1.0, 0.99, 1.0])
    charges = np.concatenate(([0.0], np.cumsum(UP * steps * np.diff(offsets))))
    assert pump.linearity_pct(offsets, charges, UP, "up") == pytest.approx(3)
    assert pump.linearity_pct(offsets[::-1], charges[::-1], UP, "up") == pytest.approx(3)
    low = np.concatenate(([0.0], np.cumsum(UP * steps[::-1] * np.diff(offsets))))
    assert pump.linearity_pct(offsets, low, UP, "up") == pytest.approx(3)
    assert pump.linearity_pct(-offsets, -low, UP, "down") == pytest.approx(3)


def test_each_side_reads_its_own_offsets():
    charges = np.where(STEPS < 0, 3 * DOWN * STEPS, UP * STEPS)
    assert pump.linearity_pct(STEPS, charges, UP, "up") == pytest.approx(0, abs=1e-9)
    assert pump.linearity_pct(STEPS, charges, DOWN, "down") == pytest.approx(200)


@pytest.mark.parametrize("offsets, current, side", [
    (np.array([-100, -50, 0]) * PS, UP, "up"),       # no up offset
    (np.array([0, 50, 100]) * PS, DOWN, "down"),     # no down offset
    (STEPS, 0.0, "up"),                              # no DC current
    (STEPS, np.nan, "down"),
    (STEPS, UP, "both"),
])
def test_linearity_bad_input_fails(offsets, current, side):
    with pytest.raises(ValueError):
        pump.linearity_pct(offsets, linear_pump(offsets), current, side)


def test_linearity_lengths_differ_fails():
    with pytest.raises(ValueError):
        pump.linearity_pct(STEPS, linear_pump(STEPS)[:-1], UP, "up")


# -----------------------------------------------------------------------------
# Stepped run: deck and reading
# -----------------------------------------------------------------------------

def test_stepped_feedback_rises_at_each_offset():
    text = pump.clocks(0.7, np.array([-300, 0, 200]) * PS, 0)
    points = [float(value) for value in re.search(r"vf fs 0 pwl\(([^)]*)\)", text).group(1).split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    rises = ngspice.crossings(times, levels, 0.35, "rise")
    edges = 1e-9 + pump.PERIOD * np.arange(3) + np.array([-300, 0, 200]) * PS
    assert rises == pytest.approx(edges + 7.5 * PS, abs=0.01 * PS)


def test_fixed_feedback_is_one_pulse_source():
    text = pump.clocks(0.7, 100 * PS, 0)
    delay = float(re.search(r"vf fs 0 pulse\(0 0\.7 (\S+) ", text).group(1))
    assert delay == pytest.approx(1.1e-9)
    assert "pwl" not in text


C1 = 102e-12
C2 = 5.6e-12
LOG = "filter_c1 = 1.020000000e-10\nfilter_c2 = 5.600000000e-12\n"


def fake_steps(charges_by_edge, current=40e-6, held=1.0, meter=1.0, level=0.35, log=LOG, spoil=None):
    # One pulse at each ref edge holding the given charge. C1 and C2 gain
    # held times it (a share goes to C2 first) and the meter reads meter times it.
    def run(deck, folder, name):
        assert "pwl(" in deck and "vmeter out vctrl 0" in deck
        rows = [(0.0, 0.0, level, level)]
        vctrl, c1top = level, level
        for number, amount in enumerate(charges_by_edge):
            start = 1e-9 + number * pump.PERIOD
            width, sign = abs(amount) / current, np.sign(amount)
            rows.append((start, 0.0, vctrl, c1top))
            rows.append((start + 1e-17, sign * current * meter, vctrl, c1top))
            vctrl += 0.3 * held * amount / C2
            c1top += 0.7 * held * amount / C1
            rows.append((start + width, sign * current * meter, vctrl, c1top))
            rows.append((start + width + 1e-17, 0.0, vctrl, c1top))
        rows.append((1e-9 + (len(charges_by_edge) + 1) * pump.PERIOD, 0.0, vctrl, c1top))
        t, i, v, v1 = np.array(rows).T
        zero = np.zeros_like(t)
        table = np.column_stack([t, v, v1, i, zero, zero, zero])
        if spoil is not None:
            spoil(table)
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / f"{name}.txt", table, header="time v(vctrl) v(xlf.c1top) i(vmeter) v(up) v(dn) i(vddp)",
                   comments="")
        return log
    return run


def test_step_blocks_warm_up_before_each_block():
    sequence, blocks = pump.step_blocks()
    zone, steps = blocks["zone"], blocks["linearity"]
    assert [sequence[k] for k in zone] == [0, 1, 2, 5, -1, -2, -5]
    assert [sequence[k] for k in steps] == list(pump.STEPS_PS)
    assert zone[0] == pump.STEPS_WARM and steps[0] == zone[-1] + 1 + pump.STEPS_WARM
    assert sequence[steps[0] - 1] == pump.STEPS_PS[0]
    assert max(abs(o) for o in sequence[:steps[0] - pump.STEPS_WARM]) == 5


def by_edge(zone, steps, warm=-30e-15):
    # charge at each ref edge of the stepped run; warm-up periods hold a charge never read
    return np.concatenate((np.full(pump.STEPS_WARM, warm), zone, np.full(pump.STEPS_WARM, warm), steps))


ZONE = np.array([0.2, 0.24, 0.28, 0.4, 0.16, 0.12, 0.01]) * 1e-15
STEPPED = np.array([-12, -8, -4, -2, 0.5, 2, 4, 8, 12]) * 1e-15


def stepped(tmp_path, monkeypatch, **fake):
    monkeypatch.setattr(ngspice, "run", fake_steps(by_edge(ZONE, STEPPED), **fake))
    c = missing_kit_corner(tmp_path)
    return pump.step_charges(c, c.folder, 8)


def test_step_charges_read_each_period(tmp_path, monkeypatch):
    result = stepped(tmp_path, monkeypatch)
    offsets, charges, centres = result["linearity"]
    assert offsets == pytest.approx(np.array(pump.STEPS_PS) * PS)
    assert charges == pytest.approx(STEPPED, rel=1e-6)
    offsets, charges, centres = result["zone"]
    assert offsets == pytest.approx(np.array([0, 1, 2, 5, -1, -2, -5]) * PS)
    assert charges == pytest.approx(ZONE, rel=1e-6)
    assert centres[0] == pytest.approx(1e-9 + pump.STEPS_WARM * pump.PERIOD)
    assert result["gap"] == pytest.approx(0, abs=1e-21)


def test_step_charges_read_the_meter_beside_the_switches_share(tmp_path, monkeypatch):
    # C1 and C2 gain 1 % less than the meter reads, as the filter's switches hold it
    result = stepped(tmp_path, monkeypatch, held=0.99)
    assert result["linearity"][1] == pytest.approx(STEPPED, rel=1e-6)
    assert result["gap"] == pytest.approx(0.12e-15, rel=1e-4)


@pytest.mark.parametrize("meter", [-1.0, 2.0, 0.5, 0.0])
def test_step_charges_meter_against_the_filter_fails(tmp_path, monkeypatch, meter):
    # swapped sign, a factor of 2 either way, no current through the meter
    with pytest.raises(ValueError):
        stepped(tmp_path, monkeypatch, meter=meter)


def test_step_charges_level_is_the_filter_own(tmp_path, monkeypatch):
    # two warm-up periods of -30 fC each put 0.3 of their charge on C2
    quiet = by_edge(np.zeros(7), np.zeros(9))
    monkeypatch.setattr(ngspice, "run", fake_steps(quiet, level=0.31))
    c = missing_kit_corner(tmp_path)
    result = pump.step_charges(c, c.folder, 8)
    assert result["level"] == pytest.approx(0.31 - 0.3 * 60e-15 / C2, abs=1e-9)


def test_step_charges_without_capacitances_fails(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError):
        stepped(tmp_path, monkeypatch, log="filter_c1 = 1.02e-10\n")


def test_step_charges_garbled_voltage_fails(tmp_path, monkeypatch):
    def spoil(table):
        table[len(table) // 2, 2] = np.nan
    with pytest.raises(ValueError):
        stepped(tmp_path, monkeypatch, spoil=spoil)


def test_step_charges_short_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_steps(np.zeros(4)))
    c = missing_kit_corner(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        pump.step_charges(c, c.folder, 8)


# -----------------------------------------------------------------------------
# Figures from the stepped run
# -----------------------------------------------------------------------------

def sloped_sweep(at, up=UP, down=DOWN):
    # DC leg currents that rise 10 % over 0.1 V, equal to up and down at `at`
    vctrl = np.linspace(0.14, 0.56, 31)
    slope = 1 + (vctrl - at)
    return vctrl, up * slope, down * slope


def test_linearity_figures_from_the_stepped_run(tmp_path, monkeypatch):
    offsets = np.array(pump.STEPS_PS) * PS
    steps = np.where(offsets > 0, 1.1 * UP, DOWN) * offsets
    monkeypatch.setattr(ngspice, "run", fake_steps(by_edge(np.full(7, 0.1e-15), steps, warm=-12e-15), current=UP))
    c = missing_kit_corner(tmp_path)
    result = pump.step_charges(c, c.folder, 8)
    figures = pump.linearity(result, sloped_sweep(result["level"]))
    assert figures["icp_up_linearity_pct"] == pytest.approx(10, rel=1e-4)
    assert figures["icp_down_linearity_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["icp_linearity_pct"] == figures["icp_up_linearity_pct"]
    assert figures["linearity_vctrl_v"] == result["level"]


def test_linearity_reads_the_dc_current_at_the_run_level(tmp_path, monkeypatch):
    # the same currents read 20 mV away would be 2 % off
    offsets = np.array(pump.STEPS_PS) * PS
    steps = np.where(offsets > 0, UP, DOWN) * offsets
    monkeypatch.setattr(ngspice, "run", fake_steps(by_edge(np.full(7, 0.1e-15), steps, warm=-12e-15), current=UP))
    c = missing_kit_corner(tmp_path)
    result = pump.step_charges(c, c.folder, 8)
    figures = pump.linearity(result, sloped_sweep(result["level"]))
    assert figures["icp_linearity_pct"] == pytest.approx(0, abs=1e-6)
    figures = pump.linearity(result, sloped_sweep(result["level"] + 0.02))
    assert figures["icp_up_linearity_pct"] == pytest.approx(2 / 0.98, rel=1e-4)


def test_linearity_level_outside_the_sweep_fails(tmp_path, monkeypatch):
    result = stepped(tmp_path, monkeypatch, level=0.6)
    with pytest.raises(ValueError):
        pump.linearity(result, sloped_sweep(0.35))


# -----------------------------------------------------------------------------
# Charge stored in the filter
# -----------------------------------------------------------------------------

def ramps(rise_c1, rise_c2, start=1e-9, stop=3e-9):
    t = np.linspace(0, 4e-9, 401)
    share = np.clip((t - start) / (stop - start), 0, 1)
    return t, (0.35 + rise_c1 * share, 0.35 + rise_c2 * share)


def test_stored_charge_known():
    # 0.1 mV on 102 pF and 1 mV on 5.6 pF: 10.2 + 5.6 fC
    t, levels = ramps(0.1e-3, 1e-3)
    assert pump.stored_charge(t, levels, (C1, C2), 0.5e-9, 3.5e-9) == pytest.approx(15.8e-15, rel=1e-6)
    assert pump.stored_charge(t, levels, (C1, C2), 2e-9, 3.5e-9) == pytest.approx(7.9e-15, rel=1e-6)


def test_stored_charge_sign_and_scale():
    t, levels = ramps(-0.1e-3, -1e-3)
    assert pump.stored_charge(t, levels, (C1, C2), 0.5e-9, 3.5e-9) == pytest.approx(-15.8e-15, rel=1e-6)
    t, levels = ramps(0.1e-3, 1e-3)
    assert pump.stored_charge(t, levels, (2 * C1, C2), 0.5e-9, 3.5e-9) == pytest.approx(26e-15, rel=1e-6)
    assert pump.stored_charge(t, levels[::-1], (C1, C2), 0.5e-9, 3.5e-9) == pytest.approx(102.56e-15, rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "no_c2", "zero_c", "nan_c", "outside"])
def test_stored_charge_bad_input_fails(change):
    t, levels = ramps(0.1e-3, 1e-3)
    capacitances, start, stop = [C1, C2], 0.5e-9, 3.5e-9
    if change == "nan":
        levels[1][200] = np.nan
    elif change == "short":
        levels = (levels[0], levels[1][:-1])
    elif change == "no_c2":
        capacitances = [C1]
    elif change == "zero_c":
        capacitances = [C1, 0.0]
    elif change == "nan_c":
        capacitances = [np.nan, C2]
    else:
        stop = 5e-9
    with pytest.raises(ValueError):
        pump.stored_charge(t, levels, capacitances, start, stop)


# -----------------------------------------------------------------------------
# Meter against C1 and C2
# -----------------------------------------------------------------------------

def test_charge_gap_worst_in_either_order():
    metered = np.array([10.0, -10.0, 0.1]) * 1e-15
    stored = np.array([9.9, -9.8, 0.04]) * 1e-15
    assert pump.charge_gap(metered, stored) == pytest.approx(0.2e-15)
    assert pump.charge_gap(metered[::-1], stored[::-1]) == pytest.approx(0.2e-15)


def test_charge_gap_limits():
    metered = np.array([10.0, 0.0]) * 1e-15
    assert pump.charge_gap(metered, np.array([9.56, -0.15]) * 1e-15) == pytest.approx(0.44e-15)
    with pytest.raises(ValueError):
        pump.charge_gap(metered, np.array([9.5, 0.0]) * 1e-15)
    with pytest.raises(ValueError):
        pump.charge_gap(metered, np.array([10.0, 0.16]) * 1e-15)


@pytest.mark.parametrize("metered, stored", [
    (np.array([10.0, -4.0]), np.array([-10.0, 4.0])),          # swapped sign
    (np.array([10.0, -4.0]), np.array([5.0, -2.0])),           # half
    (np.array([10.0, -4.0]), np.array([10.0])),                # lengths differ
    (np.array([]), np.array([])),                              # nothing read
    (np.array([10.0, np.nan]), np.array([10.0, -4.0])),        # garbled
])
def test_charge_gap_bad_input_fails(metered, stored):
    with pytest.raises(ValueError):
        pump.charge_gap(metered * 1e-15, stored * 1e-15)


# -----------------------------------------------------------------------------
# Deck of the stepped run
# -----------------------------------------------------------------------------

def test_stepped_deck_drives_the_core_filter(tmp_path):
    corner = missing_kit_corner(tmp_path)
    deck = pump.stepped_deck(corner, np.array([0, 50, -50]) * PS, 8, 12e-9, "steps")
    lines = deck.splitlines()
    assert "xlf vddc vss vctrl vmid cal_en rc0 rc1 rc2 rc3 lf" in lines
    assert "xiref vddc vss ib ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref" in lines
    assert "xcp vddc vss up upb dn dnb rc0 rc1 rc2 rc3 park ib out cp" in lines
    # no source sets vctrl or the preset level; the meter lies in series with the pump's output
    driven = [line.split() for line in lines if line[:1].lower() in "ve" and {"vctrl", "vmid"} & set(line.split()[1:3])]
    assert driven == [["vmeter", "out", "vctrl", "0"]]
    opens = float(re.search(r"vcal cal_en 0 pwl\(0 \S+ (\S+) ", deck).group(1))
    assert 0 < opens < 1e-9
    for bit in range(4):
        assert f"vrc{bit} rc{bit} 0 {0.7 if 8 >> bit & 1 else 0}" in lines
