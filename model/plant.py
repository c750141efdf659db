# =============================================================================
# plant.py    Stravik analog core, one reference period a step
# =============================================================================
"""Phase-domain plant of the Stravik analog core at one corner.

    plant = Plant(params, n_div, seed=0)
    out = plant.step(pins)
    plant.disturb(freq_error=x)

`step` is called once a reference period, at the rising reference edge. The
pins are the logic's outputs named as in the control interface, integers,
as they were held over the period that ends at this edge (clocked out on the
previous rising edge). `pfd_rst` and `park` take effect at the falling
reference edge in the middle of that period, so that the PFD is released
midway between reference edges, and so does the release of `det_rst` in
the monitor mode. Every other pin acts at the start of the
period. The outputs hold at this edge:

    cmp_q        comparator output (0 or 1)
    fb_delay     seconds from this edge to the next rising fb edge, None
                 while the divider is held; an edge not yet launched is
                 predicted at the present frequency
    phase_error  fb minus ref at the previous reference edge (positive when
                 fb lags), None unless the loop is closed
    vctrl        control voltage (V)
    freq         oscillator frequency (Hz)
    valid        1 when the last strobe met the sequence below

A valid comparison (calibration, monitor, offset trim) is the sequence below,
one row a reference period, each row the pins held over that period:

    1. int_rst = 1, det_rst = 1, det_en = 0, div_rst = 1 for one period or more
       (div_rst only where the divider is restarted, as in calibration)
    2. int_rst = 0, det_rst = 0, det_en = 1, div_rst = 0: the restart period.
       The divider and both divide-by-2 flops restart at its start. In the
       calibration mode the divider must restart here, or the comparison is
       not valid; the monitor restarts only the flops.
    3. det_en = 1 held until both divided clocks have made their fall: m
       periods counting the restart period, m > 2 (1 + eps) + d / T, where
       eps is the largest period error expected and d the divider latency
       (3 periods cover eps = 0, 5 cover +100 %, 6 cover +150 %). A divided
       clock cut off by det_en reads as a late edge.
    4. cmp_clk = 1 for one period, with det_en still 1 or 0 and int_rst = 0.
       cmp_q is valid at the edge that ends that period and holds until the
       next strobe.

The mode, thr, thr_neg, trim and ofs_en pins must be steady from step 2 to
step 4. A band change needs 3 reference periods, and a fine-code change the
preset DAC's settling (dac_tau_s, about 5 time constants to 1 mV), before
step 2: a comparison started earlier measures the unsettled frequency. With
mode = 2 (RC ramp) steps 1, 2 and 4 apply with int_rst released exactly
rc_ramp_periods periods before the strobe period; cmp_q = 1 then means the
ramp ended above vmid (rc code too high).

The loop closes when cal_en falls and park and pfd_rst are released: from
then on a charge-pump loop is advanced edge by edge (PFD with reset delay,
pump mismatch, series R and C1 with shunt C2 scaled by the rc code, the
regulator's pole, the band's tuning curve and the divider's latency).
"""

import math

import numpy as np
from scipy import interpolate

PINS = ("band", "rc", "trim", "fine", "dir", "cal_en", "park", "pfd_rst", "div_rst",
        "det_rst", "det_en", "ofs_en", "mode", "thr", "thr_neg", "int_rst", "cmp_clk", "p", "s")

WIDTHS = {"band": 4, "rc": 4, "trim": 6, "fine": 6, "dir": 1, "cal_en": 1, "park": 1,
          "pfd_rst": 1, "div_rst": 1, "det_rst": 1, "det_en": 1, "ofs_en": 1, "mode": 2,
          "thr": 2, "thr_neg": 1, "int_rst": 1, "cmp_clk": 1, "p": 3, "s": 3}

RESET_PINS = {"band": 8, "rc": 8, "trim": 32, "fine": 0, "dir": 0, "cal_en": 1, "park": 1,
              "pfd_rst": 1, "div_rst": 1, "det_rst": 1, "det_en": 0, "ofs_en": 0, "mode": 0,
              "thr": 0, "thr_neg": 0, "int_rst": 1, "cmp_clk": 0, "p": 0, "s": 0}

SUBSTEP = 1 / 312.5e6 / 32
RC_BASE, RC_RATIO = 0.64, 1.0575


class PinError(ValueError):
    pass


def divide_ratio(p, s):
    return 4 * p + s


# -----------------------------------------------------------------------------
# Tuning curve
# -----------------------------------------------------------------------------

class Tuning:
    """Frequency of each band against vctrl: a monotone cubic through the
    measured points, and along the end slopes outside them.

    A band's curve bends hard near the bottom of the window, so straight
    lines between points 105 mV apart put the lock point of a low band
    several mV low (3.5 mV at band 2, tt)."""

    def __init__(self, grid, freq):
        self.grid = np.asarray(grid, float)
        self.freq = np.asarray(freq, float)
        if self.grid.ndim != 1 or self.grid.size < 2 or np.any(np.diff(self.grid) <= 0):
            raise ValueError("tuning grid must rise over two points or more")
        if self.freq.shape != (16, self.grid.size) or np.any(~np.isfinite(self.freq)) or np.any(self.freq <= 0):
            raise ValueError(f"tuning table of shape {self.freq.shape} is not 16 bands by {self.grid.size}")
        self.curves = [interpolate.PchipInterpolator(self.grid, row) for row in self.freq]
        self.slopes = [curve.derivative() for curve in self.curves]

    def __call__(self, band, vctrl):
        low, high = self.grid[0], self.grid[-1]
        inside = min(max(vctrl, low), high)
        value = float(self.curves[band](inside)) + self.gain(band, inside) * (vctrl - inside)
        return max(value, 0.05 * self.freq[band].min())

    def gain(self, band, vctrl):
        inside = min(max(vctrl, self.grid[0]), self.grid[-1])
        return float(self.slopes[band](inside))


# -----------------------------------------------------------------------------
# Plant
# -----------------------------------------------------------------------------

class Plant:

    def __init__(self, params, n_div, seed=0, residual=None):
        """residual: forces the untrimmed comparison offset (fraction of period,
        calibration mode); it adds to the trim's own quantization. Without it,
        a "residual" entry of params does the same."""
        if not 16 <= n_div <= 24:
            raise ValueError(f"N = {n_div} is outside 16 to 24")
        self.params = params
        self.n = int(n_div)
        self.period = 1 / params["f_ref"]
        self.vdd = params["vdd"]
        self.vmid = self.vdd / 2
        self.tuning = Tuning(params["tuning_v"], params["tuning_hz"])

        # Mismatch draws
        random = np.random.default_rng(seed)
        self.comparator_offset = random.normal(0, params["comparator_sigma_v"])
        self.measure_mismatch = random.normal(0, params["measure_mismatch_sigma"])
        self.copy_latency = params["latency_s"] + random.normal(0, params["copy_latency_sigma_s"])
        detector = params["detector_offset"] + params["detector_offset_per_s"] * params["latency_s"]
        trimmed = params["detector_offset"] + params["detector_offset_per_s"] * self.copy_latency
        if residual is None:
            residual = params.get("residual")
        if residual is None:
            self.untrimmed = detector - trimmed
        else:
            self.untrimmed = float(residual)
        self.trimmed_offset = trimmed + self.measure_mismatch
        self.phase = random.uniform(0, 1)

        # State
        self.time = 0.0
        self.pins = dict(RESET_PINS)
        self.previous = dict(RESET_PINS)
        self.vpre = self.vmid
        self.v1 = self.v2 = self.vmid
        self.regulated = self.vmid
        self.band_error = 0.0
        self.forced = None
        self.boundary = None
        self.pending = []
        self.ref_edges = []
        self.fb_edges = []
        self.up = self.down = False
        self.reset_end = None
        self.pfd_held = True
        self.parked = True
        self.cmp_q = 0
        self.valid = 0
        self.detector_release = None
        self.divider_restart = None
        self.integrator_release = None
        self.enable_history = []

    # -------------------------------------------------------------------------
    # Public interface
    # -------------------------------------------------------------------------

    def disturb(self, freq_error=None):
        """Force the divided period error to freq_error from now on; None clears."""
        if freq_error is None:
            self.forced = None
        else:
            if not -0.5 < freq_error < 2:
                raise ValueError(f"period error {freq_error} is outside -50 to +200 %")
            self.forced = self.n / (self.period * (1 + freq_error))

    def step(self, pins):
        pins = self.checked(pins)
        start, stop = self.time, self.time + self.period
        self.previous, self.pins = self.pins, pins
        self.apply(start)

        # Reference edge, then the period up to the next one
        self.ref_edges.append(start)
        self.reference_edge()
        middle = start + self.period / 2
        half_done = False
        while self.time < stop - 1e-18:
            target = min(stop, self.time + SUBSTEP)
            if not half_done:
                target = min(target, middle)
            if self.reset_end is not None:
                target = min(target, self.reset_end)
            if self.pending:
                target = min(target, self.pending[0])
            self.advance_to(target)
            if not half_done and self.time >= middle - 1e-18:
                half_done = True
                self.pfd_held = bool(pins["pfd_rst"])
                self.parked = bool(pins["park"])
                if self.pfd_held:
                    self.up = self.down = False
                    self.reset_end = None
            if self.reset_end is not None and self.time >= self.reset_end - 1e-18:
                self.up = self.down = False
                self.reset_end = None
            while self.pending and self.pending[0] <= self.time + 1e-18:
                self.feedback_edge(self.pending.pop(0))
        self.time = stop
        self.trim_history()
        return self.outputs()

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------

    def checked(self, pins):
        missing = [name for name in PINS if name not in pins]
        if missing:
            raise PinError("pins missing: " + " ".join(missing))
        values = {}
        for name in PINS:
            value = pins[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise PinError(f"pin {name} is {value!r}, not an integer")
            if not 0 <= value < 2 ** WIDTHS[name]:
                raise PinError(f"pin {name} = {value} does not fit {WIDTHS[name]} bits")
            values[name] = int(value)
        if values["mode"] == 3:
            raise PinError("mode 3 is not defined")
        if not values["div_rst"] and not 16 <= divide_ratio(values["p"], values["s"]) <= 24:
            raise PinError(f"divider runs at N = {divide_ratio(values['p'], values['s'])}")
        return values

    def apply(self, start):
        pins, before = self.pins, self.previous

        # Band change: the ring and regulator settle over band_tau_s
        if pins["band"] != before["band"]:
            old = self.frequency_now(before["band"])
            new = self.tuning(pins["band"], self.regulated)
            self.band_error = old / new - 1

        # Divider restart on the first ck edge after the release
        if pins["div_rst"]:
            self.boundary = None
            self.pending.clear()
        elif before["div_rst"]:
            self.divider_restart = start
            self.n = divide_ratio(pins["p"], pins["s"])
            self.boundary = math.ceil(self.phase) + self.n

        # Detector and integrators
        # The monitor releases the detector on the falling reference edge, so
        # a feedback edge that lags the restart pairs with the right reference edge.
        if before["det_rst"] and not pins["det_rst"]:
            self.detector_release = start + (self.period / 2 if pins["mode"] == 1 else 0)
            self.enable_history = []
        if before["int_rst"] and not pins["int_rst"]:
            self.integrator_release = start
        if pins["int_rst"]:
            self.integrator_release = None
        self.enable_history.append((start, pins["det_en"]))

        # Strobe
        if pins["cmp_clk"] and not before["cmp_clk"]:
            self.cmp_q, self.valid = self.compare(start)

    def trim_history(self):
        keep = self.time - 40 * self.period
        if len(self.ref_edges) > 64:
            self.ref_edges = [t for t in self.ref_edges if t > keep]
            self.fb_edges = [t for t in self.fb_edges if t > keep]

    # -------------------------------------------------------------------------
    # Oscillator, filter, regulator
    # -------------------------------------------------------------------------

    def frequency_now(self, band=None):
        if self.forced is not None:
            return self.forced
        band = self.pins["band"] if band is None else band
        return self.tuning(band, self.regulated) * (1 + self.band_error)

    def rc_factor(self):
        return RC_BASE * RC_RATIO ** self.pins["rc"]

    def loop_elements(self):
        params, k = self.params, self.rc_factor()
        icp = params["icp_unit_a"] * k
        r = params["r_ohm"] * params["rscale"] / k
        return icp, r, params["c1_f"] * params["cscale"], params["c2_f"] * params["cscale"]

    def preset_target(self):
        pins, params = self.pins, self.params
        if pins["dir"]:
            return self.vmid + pins["fine"] * params["dac_step_up_v"]
        return self.vmid - pins["fine"] * params["dac_step_down_v"]

    def pump_current(self):
        if self.parked or self.pins["cal_en"]:
            return 0.0
        icp, _, _, _ = self.loop_elements()
        mismatch = self.params["pump_mismatch"]
        return icp * ((1 + mismatch / 2) * self.up - (1 - mismatch / 2) * self.down)

    def advance(self, span):
        """Advance every continuous state by span seconds at the present pump current."""
        params = self.params
        vctrl_before = self.v2

        # Filter: total charge and the voltage across R
        if self.pins["cal_en"]:
            settle = math.exp(-span / params["dac_tau_s"])
            self.vpre = self.preset_target() + (self.vpre - self.preset_target()) * settle
            self.v1 = self.v2 = self.vpre
        else:
            self.vpre = self.preset_target() + (self.vpre - self.preset_target()) * math.exp(-span / params["dac_tau_s"])
            current = self.pump_current()
            _, r, c1, c2 = self.loop_elements()
            series = c1 * c2 / (c1 + c2)
            charge = c1 * self.v1 + c2 * self.v2 + current * span
            across = self.v2 - self.v1
            final = current * r * series / c2
            across = final + (across - final) * math.exp(-span / (r * series))
            self.v1 = (charge - c2 * across) / (c1 + c2)
            self.v2 = self.v1 + across

        # Regulator pole, then the ring's phase at the mean frequency
        before = self.regulated
        drive = 0.5 * (vctrl_before + self.v2)
        self.regulated = drive + (before - drive) * math.exp(-span * 2 * math.pi * params["regulator_pole_hz"])
        error_before = self.band_error
        self.band_error *= math.exp(-span / params["band_tau_s"])
        if self.forced is not None:
            frequency = self.forced
        else:
            band = self.pins["band"]
            mean = 0.5 * (self.tuning(band, before) + self.tuning(band, self.regulated))
            frequency = mean * (1 + 0.5 * (error_before + self.band_error))
        self.phase += frequency * span
        self.time += span

    def advance_to(self, target):
        """Advance to target, stopping at a divider boundary if one is crossed."""
        span = target - self.time
        if span <= 0:
            return
        if self.boundary is None:
            self.advance(span)
            return
        saved = self.snapshot()
        start_phase = self.phase
        self.advance(span)
        if self.phase < self.boundary:
            return
        share = (self.boundary - start_phase) / (self.phase - start_phase)
        self.restore(saved)
        self.advance(span * share)
        self.pending.append(self.time + self.params["latency_s"])
        self.pending.sort()
        self.boundary += divide_ratio(self.pins["p"], self.pins["s"])

    def snapshot(self):
        return (self.time, self.phase, self.v1, self.v2, self.vpre, self.regulated, self.band_error)

    def restore(self, saved):
        self.time, self.phase, self.v1, self.v2, self.vpre, self.regulated, self.band_error = saved

    # -------------------------------------------------------------------------
    # PFD
    # -------------------------------------------------------------------------

    def reference_edge(self):
        if self.pfd_held:
            return
        self.up = True
        if self.down and self.reset_end is None:
            self.reset_end = self.time + self.params["pfd_reset_s"]

    def feedback_edge(self, when):
        self.fb_edges.append(when)
        if self.pfd_held:
            return
        self.down = True
        if self.up and self.reset_end is None:
            self.reset_end = when + self.params["pfd_reset_s"]

    # -------------------------------------------------------------------------
    # Comparison
    # -------------------------------------------------------------------------

    def enabled(self, when):
        level = 0
        for start, value in self.enable_history:
            if start < when:
                level = value
        return bool(level)

    def compare(self, strobe):
        """Comparator decision and validity at a strobe at time `strobe`."""
        params, pins = self.params, self.pins
        mode = pins["mode"]
        gain = params["gain_mon_v_per_s"] if mode == 1 else params["gain_cal_v_per_s"]
        swing = params["integrator_swing_v"]
        trim = (pins["trim"] - 32) * params["trim_step_v"]
        offset = self.comparator_offset + trim
        released = self.integrator_release
        if released is None:
            return int(offset > 0), 0

        if mode == 2:
            elapsed = strobe - released
            # The ramp crosses vmid half a code above the code the transistor
            # trim chose, or above the code of the passive scale when none did.
            k = self.rc_factor()
            if params.get("rc_code") is None:
                nominal = params["rscale"] * params["cscale"]
            else:
                nominal = RC_BASE * RC_RATIO ** params["rc_code"]
            ideal = k / (nominal * math.sqrt(RC_RATIO))
            ramp = min(self.vdd, self.vmid * ideal * elapsed / (params["rc_ramp_periods"] * self.period))
            valid = int(abs(elapsed / self.period - params["rc_ramp_periods"]) < 0.5)
            return int(ramp - self.vmid + offset > 0), valid

        # Pulses of the two edge pairs
        start = self.detector_release
        if start is None:
            return int(offset > 0), 0
        refs = [t for t in self.ref_edges if t > start + 1e-15][:2]
        if pins["ofs_en"]:
            fbs = [t + self.copy_latency for t in refs]
        else:
            fbs = [t for t in self.fb_edges if t > start + 1e-15][:2]
        pulses, complete = [], len(refs) == 2 and len(fbs) == 2
        for pair, sign in ((0, +1), (1, -1)):
            ref = refs[pair] if pair < len(refs) and refs[pair] < strobe and self.enabled(refs[pair]) else None
            fb = fbs[pair] if pair < len(fbs) and fbs[pair] < strobe and self.enabled(fbs[pair]) else None
            if ref is None and fb is None:
                complete = False
                continue
            if ref is None or fb is None:
                complete = False
                begin = ref if fb is None else fb
                pulses.append((max(begin, released), strobe, sign if fb is None else -sign))
            else:
                pulses.append((max(min(ref, fb), released), max(ref, fb), sign if ref < fb else -sign))
        vm = self.integrate(pulses, gain, swing)

        # Thresholds, offsets and the trim
        # thr_neg is ignored: the drawn legs only source into vr, so an
        # asserted leg always asks the oscillator to be fast by theta. Turn
        # the sign here once a sinking leg or a sign input is drawn.
        theta = params["theta_monitor"] * (pins["thr"] & 1) + params["theta_band"] * (pins["thr"] >> 1 & 1)
        level = -gain * self.period * theta
        systematic = gain * self.period * self.trimmed_offset
        if not pins["ofs_en"]:
            systematic += gain * self.period * self.untrimmed
        decision = vm + level - systematic + offset
        bit = int(decision > 0)
        if complete and not pins["ofs_en"]:
            error = (fbs[1] - fbs[0]) / (refs[1] - refs[0]) - 1
            bit = self.mapped(error, bit)
        valid = complete and released <= min(min(refs), min(fbs)) and pins["int_rst"] == 0
        if mode == 0 and not pins["ofs_en"]:
            valid = valid and self.divider_restart == start
        return bit, int(valid)

    @staticmethod
    def integrate(pulses, gain, swing):
        """vm - vr from signed pulses, each at gain V/s, clipped at +-swing."""
        times = sorted({t for begin, end, _ in pulses for t in (begin, end)})
        value = 0.0
        for begin, end in zip(times[:-1], times[1:]):
            rate = sum(sign for b, e, sign in pulses if b <= begin and e >= end)
            value = min(max(value + gain * rate * (end - begin), -swing), swing)
        return value

    def mapped(self, error, bit):
        """Decision of the transistor detector where its sign map reads wrong."""
        cases = self.params.get("sign_map") or []
        if not cases:
            return bit
        errors = np.array([case[0] for case in cases], float)
        nearest = int(np.argmin(np.abs(errors - error)))
        case_error, case_bit = cases[nearest][0], cases[nearest][1]
        expected = 1 if case_error < 0 else 0
        if case_bit != expected and abs(error - case_error) <= 0.25 * abs(case_error):
            return int(case_bit)
        return bit

    # -------------------------------------------------------------------------
    # Outputs
    # -------------------------------------------------------------------------

    def outputs(self):
        frequency = self.frequency_now()
        if self.boundary is None and not self.pending:
            delay = None
        elif self.pending:
            delay = self.pending[0] - self.time
        else:
            delay = (self.boundary - self.phase) / frequency + self.params["latency_s"]
        closed = not self.pins["cal_en"] and not self.pfd_held and not self.pins["div_rst"]
        error = None
        if closed and len(self.ref_edges) >= 2:
            reference = self.ref_edges[-1]
            near = [t - reference for t in self.fb_edges if abs(t - reference) < self.period / 2]
            if near:
                error = near[-1]
        return {"cmp_q": self.cmp_q, "fb_delay": delay, "phase_error": error,
                "vctrl": self.v2, "freq": frequency, "valid": self.valid}
