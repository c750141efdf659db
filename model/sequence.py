# =============================================================================
# sequence.py    Calibration and closing sequence around the plant
# =============================================================================

import dataclasses

import numpy as np

from plant import RESET_PINS, Plant

STARTUP_PERIODS = 40       # preset and bias start-up before any measurement
BAND_WAIT       = 3        # regulator and ring after a band change
WINDOW_WIDE     = 6        # detector window for errors up to +150 %
WINDOW_FINE     = 3        # detector window for errors near zero
SETTLE_PS       = 1.0
HOLD_PERIODS    = 32       # settled errors that must stay inside
RUN_PERIODS     = 700      # closed-loop periods after the closing


def codes(n):
    if not 16 <= n <= 24:
        raise ValueError(f"N = {n} is outside 16 to 24")
    return (4, n - 16) if n <= 20 else (5, n - 20)


@dataclasses.dataclass
class Result:
    band: int = 0
    rc: int = 0
    trim: int = 32
    fine: int = 0
    direction: int = 0
    cal_fail: bool = False
    search_start: float = 0.0      # time of the first band search period, s
    closing: float = 0.0           # time of the PFD release, s
    vctrl: float = 0.0             # locked control voltage, V
    settle: float = None           # from the search start, s
    phase_error: float = None      # final phase error, s
    errors: list = dataclasses.field(default_factory=list)   # (time, phase error)


class Sequencer:
    """Drives the plant's pins one reference period at a time."""

    def __init__(self, plant, n, dac_wait):
        self.plant = plant
        program, swallow = codes(n)
        self.pins = dict(RESET_PINS, p=program, s=swallow)
        self.dac_wait = int(dac_wait)
        self.trace = []

    def step(self, **changes):
        self.pins.update(changes)
        out = self.plant.step(dict(self.pins))
        self.trace.append((self.plant.time, out))
        return out

    def idle(self, count, **changes):
        out = None
        for _ in range(count):
            out = self.step(**changes)
        return out

    # -------------------------------------------------------------------------
    # One comparison
    # -------------------------------------------------------------------------

    # The resets are held from the period after one decision to the restart
    # of the next comparison, over every wait in between.
    def compare(self, window, mode=0, thr=0, thr_neg=0, ofs_en=0, restart_divider=True):
        if restart_divider and not self.pins["div_rst"]:
            self.step(int_rst=1, det_rst=1, det_en=0, div_rst=1)
        self.step(int_rst=0, det_rst=0, det_en=1, div_rst=0, mode=mode, thr=thr,
                  thr_neg=thr_neg, ofs_en=ofs_en)
        self.idle(window - 1)
        out = self.step(det_en=0, cmp_clk=1)
        if not out["valid"]:
            raise RuntimeError("comparison made outside its sequence")
        self.step(cmp_clk=0, int_rst=1, det_rst=1, div_rst=int(restart_divider),
                  thr=0, thr_neg=0, ofs_en=0, mode=0)
        return out["cmp_q"]

    def ramp(self, periods):
        self.step(int_rst=0, det_rst=1, det_en=0, mode=2)
        self.idle(periods - 1)
        out = self.step(cmp_clk=1)
        if not out["valid"]:
            raise RuntimeError("RC ramp strobed at the wrong count")
        self.step(cmp_clk=0, int_rst=1, mode=0)
        return out["cmp_q"]

    # -------------------------------------------------------------------------
    # Power-up trims
    # -------------------------------------------------------------------------

    def offset_trim(self):
        trim = 0
        for bit in range(5, -1, -1):
            trial = trim | 1 << bit
            self.pins["trim"] = trial
            # 1 reads fast: the trial code moved the decision too far
            if not self.compare(WINDOW_FINE, ofs_en=1, restart_divider=False):
                trim = trial
        self.pins["trim"] = trim
        return trim

    def rc_trim(self, periods):
        code = 0
        for bit in range(3, -1, -1):
            trial = code | 1 << bit
            self.pins["rc"] = trial
            if not self.ramp(periods):
                code = trial
        self.pins["rc"] = code
        return code

    # -------------------------------------------------------------------------
    # Band search, end check, fine preset
    # -------------------------------------------------------------------------

    def band_compare(self, band, **options):
        self.pins["band"] = band
        self.idle(BAND_WAIT)
        return self.compare(WINDOW_WIDE, **options)

    def band_search(self, result):
        band = 0
        for bit in range(3, -1, -1):
            trial = band | 1 << bit
            if self.band_compare(trial):
                band = trial
        self.pins["band"] = band
        result.band = band
        result.direction = 0
        if band == 15:
            if self.band_compare(15, thr=2, thr_neg=0):
                result.cal_fail = True
        elif band == 0:
            fast = self.band_compare(0)
            if not fast:
                result.direction = 1
                if not self.compare(WINDOW_WIDE, thr=2, thr_neg=1):
                    result.cal_fail = True

    def fine_preset(self, result):
        fine = 0
        self.pins["dir"] = result.direction
        for bit in range(5, -1, -1):
            trial = fine | 1 << bit
            self.pins["fine"] = trial
            self.idle(self.dac_wait)
            fast = self.compare(WINDOW_FINE)
            keep = fast if result.direction == 0 else not fast
            if keep:
                fine = trial
        self.pins["fine"] = fine
        self.idle(self.dac_wait)
        result.fine = fine

    # -------------------------------------------------------------------------
    # Closing and settling
    # -------------------------------------------------------------------------

    def close(self, result):
        self.step(cal_en=0, div_rst=1, pfd_rst=1, park=1)
        self.step(div_rst=0, pfd_rst=0, park=0)
        result.closing = self.plant.time - self.plant.period / 2

    def run(self, result, periods=RUN_PERIODS):
        for _ in range(periods):
            out = self.step()
            if out["phase_error"] is not None:
                result.errors.append((self.plant.time - self.plant.period, out["phase_error"]))
        result.vctrl = out["vctrl"]


def settle_time(times, errors, tolerance, hold):
    """First time from which every error stays within tolerance of the final value
    (mean of the last `hold`); None if fewer than `hold` stay inside."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if times.shape != errors.shape or times.size <= hold or not np.all(np.isfinite(errors)):
        raise ValueError("need matching, finite errors, more than the hold count")
    final = errors[-hold:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return times[0], final
    last = outside[-1]
    if errors.size - last - 1 < hold:
        return None, final
    return times[last + 1], final


def calibrate(params, n, seed=0, residual=None, periods=RUN_PERIODS, dac_wait=None):
    """The whole sequence at one N: trims, search, preset, closing, settling."""
    plant = Plant(params, n, seed=seed, residual=residual)
    if dac_wait is None:
        dac_wait = int(np.ceil(5 * params["dac_tau_s"] * params["f_ref"]))
    sequencer = Sequencer(plant, n, dac_wait)
    result = Result()
    sequencer.idle(STARTUP_PERIODS)
    result.trim = sequencer.offset_trim()
    result.rc = sequencer.rc_trim(params["rc_ramp_periods"])
    result.search_start = plant.time
    sequencer.band_search(result)
    if result.cal_fail:
        return result, sequencer
    sequencer.fine_preset(result)
    sequencer.close(result)
    sequencer.run(result, periods)
    times = [t for t, _ in result.errors]
    errors = [e for _, e in result.errors]
    settled, final = settle_time(times, errors, SETTLE_PS * 1e-12, HOLD_PERIODS)
    result.phase_error = final
    result.settle = None if settled is None else settled - result.search_start
    return result, sequencer
