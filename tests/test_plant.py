# =============================================================================
# test_plant.py    Plant: comparisons, sequence rules, closed loop
# =============================================================================

import numpy as np
import pytest

import loopgain
import parameters
import plant
import sequence

N = 24
T = parameters.T_REF


def flat_params(**changes):
    """Plant parameters with every band at the same linear tuning and no mismatch."""
    params = parameters.assemble("tt")
    grid = np.array(params["tuning_v"])
    target = N / T
    row = target * (1 + 1.6 * (grid - 0.35))
    params["tuning_hz"] = [list(row) for _ in range(16)]
    params.update(comparator_sigma_v=0.0, measure_mismatch_sigma=0.0, copy_latency_sigma_s=0.0,
                  detector_offset=0.0, detector_offset_per_s=0.0, pump_mismatch=0.0)
    params.update(changes)
    return params


class Driver:
    def __init__(self, params, seed=0, error=None):
        self.plant = plant.Plant(params, N, seed=seed)
        if error is not None:
            self.plant.disturb(freq_error=error)
        self.pins = dict(plant.RESET_PINS, p=5, s=4)

    def step(self, **changes):
        self.pins.update(changes)
        return self.plant.step(dict(self.pins))

    def compare(self, window=3, strobe_early=False, **pins):
        for _ in range(4):
            self.step(**pins)
        self.step(int_rst=0, det_rst=0, det_en=1, div_rst=0)
        for _ in range(window - 1 - int(strobe_early) * (window - 1)):
            self.step()
        out = self.step(det_en=0, cmp_clk=1)
        self.step(cmp_clk=0, int_rst=1, det_rst=1, div_rst=1)
        return out["cmp_q"], out["valid"]


# -----------------------------------------------------------------------------
# Comparisons
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("error, expected", [(+0.02, 0), (-0.02, 1), (+0.30, 0), (-0.30, 1)])
def test_sign_of_period_error(error, expected):
    bit, valid = Driver(flat_params(), error=error).compare(window=4)
    assert (bit, valid) == (expected, 1)


@pytest.mark.parametrize("error, expected", [(+0.0025, 1), (+0.0035, 0)])
def test_comparator_offset_moves_the_boundary_by_hand(error, expected):
    # decision = -G T eps + 1 mV: the boundary is at 1 mV / (0.105 V/ns * 3.2 ns) = 0.298 %
    driver = Driver(flat_params(), error=error)
    driver.plant.comparator_offset = 1e-3
    assert driver.compare() == (expected, 1)


@pytest.mark.parametrize("error, thr_neg, expected", [
    (-0.01, 0, 0), (-0.03, 0, 1), (+0.01, 1, 0), (-0.01, 1, 0), (-0.03, 1, 1)])
def test_monitor_threshold_legs_only_raise_vr(error, thr_neg, expected):
    # the drawn legs only source, so thr_neg changes nothing
    driver = Driver(flat_params(), error=error)
    assert driver.compare(thr=1, thr_neg=thr_neg) == (expected, 1)


@pytest.mark.parametrize("error, expected", [(-0.080, 0), (-0.090, 1)])
def test_band_threshold_turns_at_its_measured_value(error, expected):
    driver = Driver(flat_params(theta_band=0.085), error=error)
    assert driver.compare(thr=2, thr_neg=1) == (expected, 1)


def test_higher_trim_reads_fast():
    error = 0.001
    low = Driver(flat_params(), error=error).compare(trim=20)
    high = Driver(flat_params(), error=error).compare(trim=44)
    assert low == (0, 1) and high == (1, 1)


def test_offset_trim_path_sees_only_offset():
    driver = Driver(flat_params(), error=0.2)
    driver.plant.comparator_offset = -2e-3
    assert driver.compare(ofs_en=1) == (0, 1)
    driver.plant.comparator_offset = +2e-3
    assert driver.compare(ofs_en=1) == (1, 1)


def test_calibration_without_divider_restart_is_invalid():
    driver = Driver(flat_params(), error=0.02)
    driver.step(div_rst=0)
    for _ in range(3):
        driver.step(int_rst=1, det_rst=1)
    driver.step(int_rst=0, det_rst=0, det_en=1)
    for _ in range(3):
        driver.step()
    assert driver.step(det_en=0, cmp_clk=1)["valid"] == 0


def test_strobe_before_window_is_invalid():
    _, valid = Driver(flat_params(), error=0.02).compare(window=3, strobe_early=True)
    assert valid == 0


def test_rc_ramp_splits_nominal_codes():
    params = flat_params()
    results = []
    for code in (8, 9):
        driver = Driver(params)
        for _ in range(3):
            driver.step(rc=code, mode=2)
        driver.step(int_rst=0)
        for _ in range(params["rc_ramp_periods"] - 1):
            driver.step()
        out = driver.step(cmp_clk=1)
        results.append((out["cmp_q"], out["valid"]))
    assert results == [(0, 1), (1, 1)]


def test_rc_ramp_follows_measured_code():
    params = flat_params(rc_code=5)
    bits = []
    for code in (5, 6):
        driver = Driver(params)
        for _ in range(3):
            driver.step(rc=code, mode=2)
        driver.step(int_rst=0)
        for _ in range(params["rc_ramp_periods"] - 1):
            driver.step()
        bits.append(driver.step(cmp_clk=1)["cmp_q"])
    assert bits == [0, 1]


def test_band_change_needs_its_wait():
    params = parameters.assemble("tt")
    driver = Driver(params)
    driver.step(band=15)
    early = driver.step(band=0)["freq"]
    for _ in range(3):
        settled = driver.step()["freq"]
    final = plant.Tuning(params["tuning_v"], params["tuning_hz"])(0, 0.35)
    assert abs(early / final - 1) > 0.05
    assert abs(settled / final - 1) < 2e-3


# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------

def test_missing_pin_fails():
    pins = dict(plant.RESET_PINS, p=5, s=4)
    del pins["trim"]
    with pytest.raises(plant.PinError):
        plant.Plant(flat_params(), N).step(pins)


@pytest.mark.parametrize("name, value", [("band", 16), ("fine", -1), ("cmp_clk", 0.5), ("dir", True)])
def test_garbled_pin_fails(name, value):
    pins = dict(plant.RESET_PINS, p=5, s=4)
    pins[name] = value
    with pytest.raises(plant.PinError):
        plant.Plant(flat_params(), N).step(pins)


def test_disturb_sets_divided_period():
    driver = Driver(flat_params())
    driver.plant.disturb(freq_error=0.03)
    assert driver.step()["freq"] == pytest.approx(N / (T * 1.03))
    driver.plant.disturb(None)
    assert driver.step()["freq"] == pytest.approx(N / T, rel=1e-3)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

def closed_loop(params, periods=400):
    driver = Driver(params)
    for _ in range(8):
        driver.step(band=0, fine=0, dir=0)
    driver.step(cal_en=0)
    driver.step(div_rst=0, pfd_rst=0, park=0)
    times, errors = [], []
    for _ in range(periods):
        out = driver.step()
        if out["phase_error"] is not None:
            times.append(driver.plant.time)
            errors.append(out["phase_error"])
    return np.array(times), np.array(errors)


def test_small_step_follows_linear_loop():
    params = flat_params()
    times, errors = closed_loop(params)
    loop = loopgain.Loop(icp=params["icp_unit_a"] * parameters.rc_factor(8), r=params["r_ohm"] / parameters.rc_factor(8),
                         c1=params["c1_f"], c2=params["c2_f"], kvco=N / T * 1.6, n=N,
                         f_reg=params["regulator_pole_hz"])
    model = loopgain.phase_step(loop, times - times[0], errors[0])
    assert 50e-12 < errors[0] < 400e-12
    assert np.max(np.abs(errors - model)) < 0.1 * errors[0]
    assert abs(errors[-1]) < 1e-12


def test_pump_mismatch_sets_static_offset_sign():
    # up stronger: the loop settles with fb ahead, by mismatch * reset delay
    params = flat_params(pump_mismatch=0.04)
    _, errors = closed_loop(params, periods=700)
    assert errors[-1] == pytest.approx(-0.04 * params["pfd_reset_s"], rel=0.1)


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def test_settle_time_known_answer():
    times = np.arange(10.0)
    errors = np.array([9, 5, 3, 2, 0.5, 0.2, 0.1, 0.1, 0.1, 0.1])
    settled, final = sequence.settle_time(times, errors, 1.0, 3)
    assert settled == 4.0 and final == pytest.approx(0.1)


def test_settle_time_fails_on_garbage():
    with pytest.raises(ValueError):
        sequence.settle_time([0, 1, 2], [0, np.nan, 0], 1.0, 1)


def test_calibration_finds_band_and_locks():
    params = parameters.assemble("tt")
    result, _ = sequence.calibrate(params, 24, seed=2, periods=500)
    curve = plant.Tuning(params["tuning_v"], params["tuning_hz"])
    assert curve(result.band, 0.35) > N / T > curve(result.band + 1, 0.35)
    assert result.settle is not None
    assert abs(curve(result.band, result.vctrl) * T / N - 1) < 1e-4


# Tuning curve between measured points

def bent_tuning():
    # a band that bends near the bottom of the window, as band 2 does at tt
    grid = np.linspace(0.14, 0.56, 5)
    rows = [6.0e9 + 4e10 * (grid - 0.14) ** 2 + 3e9 * (grid - 0.14) + 1e8 * band for band in range(16)]
    return grid, np.array(rows)


def test_tuning_follows_a_bent_curve_between_points():
    grid, freq = bent_tuning()
    curve = plant.Tuning(grid, freq)
    for vctrl in (0.2, 0.28, 0.4, 0.5):
        exact = 6.0e9 + 4e10 * (vctrl - 0.14) ** 2 + 3e9 * (vctrl - 0.14)
        assert abs(curve(0, vctrl) - exact) / exact < 0.004
        assert abs(curve.gain(0, vctrl) - (8e10 * (vctrl - 0.14) + 3e9)) < 0.2 * curve.gain(0, vctrl)


def test_tuning_is_monotone_and_straight_outside():
    grid, freq = bent_tuning()
    curve = plant.Tuning(grid, freq)
    values = [curve(3, v) for v in np.linspace(0.14, 0.56, 200)]
    assert np.all(np.diff(values) > 0)
    assert curve(3, 0.60) - curve(3, 0.56) == pytest.approx(0.04 * curve.gain(3, 0.56))
    assert curve(3, 0.10) - curve(3, 0.14) == pytest.approx(-0.04 * curve.gain(3, 0.14))
    assert curve(3, 0.28) > curve(2, 0.28)


def test_tuning_refuses_a_garbled_table():
    grid, freq = bent_tuning()
    with pytest.raises(ValueError):
        plant.Tuning(grid[::-1], freq)
    with pytest.raises(ValueError):
        plant.Tuning(grid, freq[:15])
    freq[4, 2] = np.nan
    with pytest.raises(ValueError):
        plant.Tuning(grid, freq)


# -----------------------------------------------------------------------------
# Committed tables
# -----------------------------------------------------------------------------

def committed(tmp_path, table):
    import json
    path = tmp_path / "plant_tt.json"
    path.write_text(json.dumps(table))
    return path


def fresh_table():
    return parameters.assemble("tt", {"residual_3sigma": 0.0411, "rc_code": 8,
                                      "sign_map": [[0.01, 0], [-0.01, 1]]})


def test_every_table_key_has_a_tolerance():
    assert set(fresh_table()) - set(parameters.UNCOMPARED) <= set(parameters.TOLERANCE)


def test_same_table_passes(tmp_path):
    table = fresh_table()
    assert parameters.table_differences(table, committed(tmp_path, table)) == []
    assert parameters.table_differences(table, committed(tmp_path, dict(table, generator="other"))) == []


@pytest.mark.parametrize("key, inside, outside", [
    ("c1_f", 102e-12 * 1.009, 102e-12 * 1.011),
    ("residual_3sigma", 0.0411 - 1.5e-4, 0.0411 - 2.5e-4),
    ("latency_s", 0.2e-9 + 1.5e-12, 0.2e-9 - 2.5e-12)])
def test_one_parameter_past_its_tolerance_fails(tmp_path, key, inside, outside):
    table = fresh_table()
    assert parameters.table_differences(table, committed(tmp_path, dict(table, **{key: inside}))) == []
    lines = parameters.table_differences(table, committed(tmp_path, dict(table, **{key: outside})))
    assert len(lines) == 1 and lines[0].startswith(f"{key}:")
    assert parameters.table_differences(dict(table, **{key: outside}), committed(tmp_path, table))


def test_a_tuning_point_past_its_tolerance_is_named(tmp_path):
    table = fresh_table()
    moved = [list(row) for row in table["tuning_hz"]]
    moved[3][2] *= 1.002
    lines = parameters.table_differences(table, committed(tmp_path, dict(table, tuning_hz=moved)))
    assert len(lines) == 1 and lines[0].startswith("tuning_hz at (3, 2):")
    short = [row[:4] for row in table["tuning_hz"]]
    assert parameters.table_differences(table, committed(tmp_path, dict(table, tuning_hz=short)))


@pytest.mark.parametrize("key, value", [("rc_code", 9), ("sign_map", [[0.01, 1], [-0.01, 1]]),
                                        ("not_measured", ["pfd_reset_s"]), ("corner", "ss_cold")])
def test_an_exact_parameter_that_differs_fails(tmp_path, key, value):
    table = fresh_table()
    lines = parameters.table_differences(table, committed(tmp_path, dict(table, **{key: value})))
    assert len(lines) == 1 and lines[0].startswith(f"{key}:")


def test_a_missing_key_fails_either_way(tmp_path):
    table = fresh_table()
    short = dict(table)
    del short["trim_step_v"]
    assert parameters.table_differences(table, committed(tmp_path, short)) == \
        ["trim_step_v: missing from the committed table"]
    assert parameters.table_differences(short, committed(tmp_path, table)) == \
        ["trim_step_v: in the committed table only"]


def test_a_key_without_tolerance_fails(tmp_path):
    table = dict(fresh_table(), kvco_hz_per_v=9e9)
    lines = parameters.table_differences(table, committed(tmp_path, table))
    assert lines == ["kvco_hz_per_v: no tolerance is stated for it"]


@pytest.mark.parametrize("text", ['{"corner": "tt", "vdd": 0.7', "[1, 2]", ""])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "plant_tt.json"
    path.write_text(text)
    assert len(parameters.table_differences(fresh_table(), path)) == 1


def test_a_missing_table_or_value_fails(tmp_path):
    table = fresh_table()
    assert parameters.table_differences(table, tmp_path / "plant_absent.json")
    lines = parameters.table_differences(table, committed(tmp_path, dict(table, c1_f="102p")))
    assert lines and lines[0].startswith("c1_f:")
    lines = parameters.table_differences(table, committed(tmp_path, dict(table, c1_f=None)))
    assert lines and lines[0].startswith("c1_f:")
