# =============================================================================
# test_logic.py    Closed-loop cases of pll_ctrl around the plant
# =============================================================================

import json

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

from harness import (ALARM, ALARM_BIT, ALARM_FAST, AUTO_CAL, BAND, CAL_DONE, CAL_FAIL, CTRL, ENABLE,
                     ERR, FORCE_BAND, LOCKED, MONITOR_EN, MONPER, NDIV, PERIOD, PERIOD_FS, REF_LOST,
                     STATUS, TRIM, Harness, Plant, SequenceCheck, load_params)

REFERENCE   = 312.5e6
WINDOW      = 64
CAL_LIMIT   = 2500            # reference cycles from enable to the loop release
LOCK_LIMIT  = 6 * WINDOW      # release to locked
FREQ_TOL    = 1e-3            # locked frequency error
LOST_LIMIT  = 400             # a 1 % error moves the count by two within this
BAND_MARGIN = 5e-3            # a band this close to the target may read either way
RESIDUAL    = 1e-2            # frequency error at the release, preset applied
ACQUIRE     = 8 * WINDOW      # release to the acquisition timeout
JITTER_SEEDS = range(1, 9)    # fixed seeds of the jittered-edge case
MONITOR_PERIOD = 6            # MONPER of the monitor cases, 64 cycles
QUIET_READINGS = 4            # comparisons watched within 0.5 %


# -----------------------------------------------------------------------------
# Plant tuning
# -----------------------------------------------------------------------------

def divider_pins(n_div):
    return (4, n_div - 16) if n_div <= 20 else (5, n_div - 20)


def band_frequencies(params, n_div, steps=8):
    """Frequency of every band at vmid, from the plant held open at fine = 0."""
    p, s = divider_pins(n_div)
    plant = Plant(params, n_div)
    frequencies = []
    for band in range(16):
        pins = dict(band=band, rc=8, trim=32, fine=0, dir=0, cal_en=1, park=1, pfd_rst=1,
                    div_rst=1, det_rst=1, det_en=0, ofs_en=0, mode=0, thr=0, thr_neg=0,
                    int_rst=1, cmp_clk=0, p=p, s=s)
        for _ in range(steps):
            out = plant.step(pins)
        frequencies.append(out["freq"])
    return frequencies


_band_cache = {}


def expected_bands(params, n_div):
    """Bands the search may answer: the slowest band still fast at vmid, and a
    neighbour where the target lies within the margin of a band's frequency."""
    freq = cached_frequencies(params, n_div)
    target = n_div * REFERENCE
    fast = [band for band in range(16) if freq[band] > target]
    best = max(fast) if fast else 0
    bands = {best}
    if best < 15 and freq[best + 1] > target * (1 - BAND_MARGIN):
        bands.add(best + 1)
    if best > 0 and freq[best] < target * (1 + BAND_MARGIN):
        bands.add(best - 1)
    return bands


def cached_frequencies(params, n_div):
    key = (json.dumps(params, sort_keys=True), n_div)
    if key not in _band_cache:
        _band_cache[key] = band_frequencies(params, n_div)
    return _band_cache[key]


def scaled(params, scale):
    """Every band's tuning curve multiplied by scale."""
    tuned = dict(params)
    tuned["tuning_hz"] = [[value * scale for value in band] for band in params["tuning_hz"]]
    return tuned


def end_band_params(params, case):
    """Tuning scaled so that the answer lies at or beyond an end band."""
    if case in ("band0", "band0_up", "nofit_slow"):
        n_div = 24
        freq = cached_frequencies(params, n_div)
        step = freq[0] / freq[1] - 1
        target = n_div * REFERENCE
        factor = {"band0": 1 + step / 2, "band0_up": 0.95, "nofit_slow": 0.5}[case]
        return scaled(params, target * factor / freq[0]), n_div
    n_div = 16
    freq = cached_frequencies(params, n_div)
    step = freq[14] / freq[15] - 1
    target = n_div * REFERENCE
    factor = {"band15": 1 + step / 2, "nofit_fast": 1.6}[case]
    return scaled(params, target * factor / freq[15]), n_div


# -----------------------------------------------------------------------------
# Shared steps
# -----------------------------------------------------------------------------

class ClosingCheck:
    """Divider restart, PFD and pump release, and the first feedback edge."""

    def __init__(self, harness):
        self.harness = harness
        self.div_fall = None
        self.release = None
        self.first_fb = None
        self.task = cocotb.start_soon(self.watch())

    async def watch(self):
        dut = self.harness.dut
        while True:
            await FallingEdge(dut.div_rst)
            self.div_fall = get_sim_time("fs")
            if int(dut.cal_en.value) == 0:
                continue
            # Closing restart: the PFD is released within the same period
            trigger = await with_timeout_or_none(FallingEdge(dut.pfd_rst), PERIOD_FS)
            if trigger is None:
                continue
            self.release = get_sim_time("fs")
            await ReadOnly()
            park = int(dut.park.value)
            await RisingEdge(dut.fb)
            self.first_fb = get_sim_time("fs")
            self.harness.check(park == 0, "pump still parked at the PFD release")
            return

    def verify(self):
        h = self.harness
        if not h.check(self.release is not None, "no closing restart seen"):
            return
        h.check(self.release - self.div_fall == PERIOD_FS // 2,
                f"PFD released {(self.release - self.div_fall) / 1e3:.0f} ps after the divider restart")
        h.check(self.first_fb > self.release, "first feedback edge before the PFD release")


async def with_timeout_or_none(trigger, timeout_fs):
    try:
        return await with_timeout(trigger, timeout_fs, "fs")
    except cocotb.triggers.SimTimeoutError:
        return None


async def calibrate(h, limit=CAL_LIMIT):
    """Cycles until the loop is released or calibration fails."""
    return await h.until(lambda: h.value("pfd_rst") == 0 or h.hier("u_seq.cal_fail") == 1, limit)


async def lock(h, n_div, limit=LOCK_LIMIT):
    closing = ClosingCheck(h)
    released = await calibrate(h)
    if not h.check(released is not None and h.value("pfd_rst") == 0,
                   f"loop not released at N = {n_div}"):
        return None
    band = h.value("band")
    bands = expected_bands(h.params, n_div)
    h.check(band in bands, f"band {band} chosen at N = {n_div}, expected {sorted(bands)}")
    residual = h.open_out["freq"] / (n_div * REFERENCE) - 1
    h.check(abs(residual) < RESIDUAL, f"frequency error {residual:+.2%} at the release")
    locked = await h.until(lambda: h.value("locked") == 1, limit)
    if not h.check(locked is not None, f"not locked within {limit} cycles of the release"):
        return None
    h.dut._log.info("N = %d: locked %d cycles after the release", n_div, locked)
    closing.verify()
    status = await h.read(STATUS)
    h.check(status & CAL_DONE and status & LOCKED and not status & CAL_FAIL,
            f"STATUS {status:#x} after lock")
    freq = h.out["freq"]
    h.check(abs(freq / (n_div * REFERENCE) - 1) < FREQ_TOL,
            f"locked at {freq / 1e9:.4f} GHz for N = {n_div}")
    return locked


def harness(dut, n_div, params=None, seed=0):
    params = params or load_params()
    h = Harness(dut, params, n_div, seed)
    h.checks.append(SequenceCheck())
    return h


# -----------------------------------------------------------------------------
# Cold start and lock
# -----------------------------------------------------------------------------

async def cold_start(dut, n_div):
    h = harness(dut, n_div)
    await h.start(n_div)
    await lock(h, n_div)
    band = h.value("band")
    dut._log.info("N = %d: band %d, fine %d, dir %d, rc %d, trim %d", n_div, band,
                  h.value("fine"), h.value("dir"), h.value("rc"), h.value("trim"))
    h.finish()


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 16)


@cocotb.test()
async def cold_start_n20(dut):
    await cold_start(dut, 20)


@cocotb.test()
async def cold_start_n24(dut):
    await cold_start(dut, 24)


@cocotb.test()
async def forced_band(dut):
    n_div = 20
    h = harness(dut, n_div)
    band = min(expected_bands(h.params, n_div))
    await h.reset()
    await h.write(NDIV, n_div)
    await h.write(BAND, band)
    await h.write(CTRL, ENABLE | AUTO_CAL | MONITOR_EN | FORCE_BAND)
    await lock(h, n_div)
    h.check(h.value("band") == band, f"band {h.value('band')} with band {band} forced")
    h.check(await h.read(BAND) == band | h.value("dir") << 4, "BAND does not read the selected band")
    h.finish()


# -----------------------------------------------------------------------------
# End bands
# -----------------------------------------------------------------------------

async def end_band(dut, case, band, up):
    params, n_div = end_band_params(load_params(), case)
    h = harness(dut, n_div, params)
    await h.start(n_div)
    await lock(h, n_div)
    h.check(h.value("band") == band, f"band {h.value('band')}, expected {band}")
    h.check(h.value("dir") == up, f"preset direction {h.value('dir')}, expected {up}")
    if up:
        h.check(h.value("fine") > 0, "upward preset left at vmid")
    h.finish()


@cocotb.test()
async def end_band_0(dut):
    await end_band(dut, "band0", 0, 0)


@cocotb.test()
async def end_band_15(dut):
    await end_band(dut, "band15", 15, 0)


@cocotb.test()
async def band_0_slow_upward_preset(dut):
    await end_band(dut, "band0_up", 0, 1)


async def no_band_fits(dut, case, band):
    params, n_div = end_band_params(load_params(), case)
    h = harness(dut, n_div, params)
    await h.start(n_div)
    await calibrate(h)
    h.check(h.hier("u_seq.cal_fail") == 1, "cal_fail not set")
    await h.cycles(100)
    h.check(h.value("band") == band, f"failed at band {h.value('band')}, expected {band}")
    h.check(h.value("cal_en") == 1 and h.value("park") == 1 and h.value("pfd_rst") == 1,
            "loop not held open after cal_fail")
    h.check(h.value("alarm") == 1, "alarm pin low after cal_fail")
    status = await h.read(STATUS)
    h.check(status & CAL_FAIL and status & ALARM_BIT and not status & LOCKED,
            f"STATUS {status:#x} after cal_fail")
    h.finish()
    return h


@cocotb.test()
async def no_band_fits_slow(dut):
    await no_band_fits(dut, "nofit_slow", 0)


@cocotb.test()
async def no_band_fits_fast(dut):
    await no_band_fits(dut, "nofit_fast", 15)


# -----------------------------------------------------------------------------
# Reference loss
# -----------------------------------------------------------------------------

@cocotb.test()
async def reference_stops(dut):
    n_div = 20
    h = harness(dut, n_div)
    await h.start(n_div)
    await lock(h, n_div)
    await h.cycles(20)
    await FallingEdge(dut.ref_clk)
    h.stopped = True
    await Timer(20 * PERIOD_FS, "fs")
    h.check(h.value("park") == 1, "pump not parked without the reference")
    h.check(h.value("locked") == 0, "locked held without the reference")
    h.check(h.value("alarm") == 1, "alarm pin low without the reference")
    h.check(h.hier("u_watchdog.ref_lost") == 1, "ref_lost not set")
    h.stopped = False
    await h.cycles(10)
    alarm = await h.read(ALARM)
    h.check(alarm & 1, "sticky alarm not set after the reference loss")
    relock = await h.until(lambda: h.value("locked") == 1, CAL_LIMIT)
    h.check(relock is not None, "no lock after the reference returned")
    h.finish()


# -----------------------------------------------------------------------------
# Register writes
# -----------------------------------------------------------------------------

@cocotb.test()
async def ndiv_written_while_locked(dut):
    h = harness(dut, 24)
    await h.start(24)
    await lock(h, 24)
    await h.write(NDIV, 20)
    reopened = await h.until(lambda: h.value("cal_en") == 1, 10)
    h.check(reopened is not None, "NDIV write did not reopen the loop")
    h.check((h.value("p"), h.value("s")) == (4, 4), "P and S not set for N = 20")
    await lock(h, 20)
    h.finish()


@cocotb.test()
async def ndiv_refused(dut):
    h = harness(dut, 24)
    await h.start(24)
    await lock(h, 24)
    for value in (0, 15, 25, 255):
        await h.write(NDIV, value)
        await h.cycles(2)
        h.check(await h.read(NDIV) == 24, f"NDIV changed by a write of {value}")
        h.check(await h.read(STATUS) & ERR, f"err not set by a write of {value}")
        h.check(h.value("cal_en") == 0 and h.value("locked") == 1,
                f"refused write of {value} disturbed the loop")
        h.check((h.value("p"), h.value("s")) == (5, 4), "P and S moved")
    await h.write(NDIV, 24)
    h.check(not await h.read(STATUS) & ERR, "err not cleared by a valid write")

    # Read-only registers
    trim = await h.read(TRIM)
    await h.write(TRIM, 0xFFFF - trim)
    await h.write(STATUS, 0xFFFF)
    h.check(await h.read(TRIM) == trim, "TRIM changed by a write")
    h.finish()


# -----------------------------------------------------------------------------
# Loss of lock
# -----------------------------------------------------------------------------

async def lost_lock(dut, error):
    h = harness(dut, 24)
    await h.start(24)
    await lock(h, 24)
    await h.cycles(WINDOW)
    h.plant.disturb(freq_error=error)
    lost = await h.until(lambda: h.value("locked") == 0, LOST_LIMIT)
    h.check(lost is not None, f"lock held {LOST_LIMIT} cycles with a {error:+.0%} error")
    await h.cycles(2)
    h.check(h.value("alarm") == 1, "alarm pin low after loss of lock")
    reopened = await h.until(lambda: h.value("cal_en") == 1, 10)
    h.check(reopened is not None, "no recalibration with auto_cal")
    h.finish()


@cocotb.test()
async def lost_lock_slow(dut):
    await lost_lock(dut, +0.01)


@cocotb.test()
async def lost_lock_fast(dut):
    await lost_lock(dut, -0.01)


# -----------------------------------------------------------------------------
# Feedback edge at the reference edge
# -----------------------------------------------------------------------------

@cocotb.test()
async def lock_with_jittered_edge(dut):
    n_div = 20
    h = harness(dut, n_div)
    h.jitter_ps = 20
    await h.start(n_div)
    released = await calibrate(h)
    h.check(released is not None and h.value("pfd_rst") == 0, "loop not released")
    locked = await h.until(lambda: h.value("locked") == 1, 5 * WINDOW)
    h.check(locked is not None, "not locked within five windows with the edge within 20 ps")
    held = await h.until(lambda: h.value("locked") == 0, 4 * WINDOW)
    h.check(held is None, "lock dropped with the edge within 20 ps")
    h.finish()


class ReleaseWatch:
    """First cycle after the release of ref_lost, of the alarm pin, of the
    park pin, and of locked falling once set."""

    def __init__(self):
        self.release = None
        self.ever_locked = False
        self.first = {}

    def cycle(self, harness, pins, out):
        if self.release is None:
            if pins["pfd_rst"]:
                return
            self.release = harness.cycle
        locked = harness.value("locked")
        self.ever_locked = self.ever_locked or locked == 1
        events = {"ref_lost": harness.hier("u_watchdog.ref_lost") != 0,
                  "alarm": harness.value("alarm") != 0,
                  "park": pins["park"] != 0,
                  "unlocked": self.ever_locked and locked != 1}
        for name, seen in events.items():
            if seen and name not in self.first:
                self.first[name] = harness.cycle

    def since_release(self, name):
        cycle = self.first.get(name)
        return None if cycle is None else cycle - self.release

    def finish(self, harness):
        pass


@cocotb.test()
@cocotb.parametrize(seed=JITTER_SEEDS)
async def jittered_edge_held(dut, seed):
    """Lock held for eight windows with the edge within 20 ps, no watchdog trip."""
    n_div = 20
    h = harness(dut, n_div, seed=seed)
    h.jitter_ps = 20
    watch = ReleaseWatch()
    h.checks.append(watch)
    await h.start(n_div)
    released = await calibrate(h)
    h.check(released is not None and h.value("pfd_rst") == 0, "loop not released")
    locked = await h.until(lambda: h.value("locked") == 1, 5 * WINDOW)
    h.check(locked is not None, "not locked within five windows with the edge within 20 ps")
    await h.cycles(8 * WINDOW)
    for name in ("ref_lost", "alarm", "park", "unlocked"):
        h.check(name not in watch.first,
                f"{name} {watch.since_release(name)} cycles after the release, seed {seed}")
    status = await h.read(STATUS)
    h.check(status & LOCKED and not status & (REF_LOST | ALARM_BIT), f"STATUS {status:#x}, seed {seed}")
    h.finish()


@cocotb.test()
async def feedback_at_half_rate(dut):
    """A running reference with the feedback period twice its own, a quarter
    period after the reference edge: never read as lost. The loop cannot lock,
    so the acquisition timeout raises the alarm and, without auto_cal, the
    loop stays closed."""
    n_div = 20
    h = harness(dut, n_div)
    h.fb_ratio = 2.0
    h.fb_offset = PERIOD / 4
    watch = ReleaseWatch()
    h.checks.append(watch)
    await h.start(n_div, ctrl=ENABLE)
    released = await calibrate(h)
    h.check(released is not None and h.value("pfd_rst") == 0, "loop not released")
    await h.cycles(12 * WINDOW)
    h.check("ref_lost" not in watch.first,
            f"ref_lost {watch.since_release('ref_lost')} cycles after the release")
    h.check("park" not in watch.first, f"pump parked {watch.since_release('park')} cycles after the release")
    alarm = watch.since_release("alarm")
    dut._log.info("alarm %s cycles after the release", alarm)
    h.check(alarm is not None and ACQUIRE - 2 <= alarm <= ACQUIRE + 4,
            f"alarm {alarm} cycles after the release, timeout at {ACQUIRE}")
    h.check(h.value("cal_en") == 0, "loop reopened without auto_cal")
    status = await h.read(STATUS)
    h.check(status & ALARM_BIT and status & CAL_DONE and not status & (REF_LOST | LOCKED),
            f"STATUS {status:#x}")
    h.finish()


# -----------------------------------------------------------------------------
# Acquisition timeout
# -----------------------------------------------------------------------------

@cocotb.test()
async def acquisition_timeout(dut):
    """The divided period held 3 % long from the release: the alarm at eight
    windows, a recalibration with auto_cal, and lock once the error is gone."""
    n_div = 24
    h = harness(dut, n_div)
    watch = ReleaseWatch()
    h.checks.append(watch)
    await h.start(n_div)
    released = await calibrate(h)
    h.check(released is not None and h.value("pfd_rst") == 0, "loop not released")
    h.plant.disturb(freq_error=0.03)
    raised = await h.until(lambda: h.value("alarm") == 1, ACQUIRE + 8)
    h.check(raised is not None, f"no alarm within {ACQUIRE + 8} cycles of the release")
    alarm = watch.since_release("alarm")
    dut._log.info("alarm %s cycles after the release", alarm)
    h.check(alarm is not None and ACQUIRE - 2 <= alarm <= ACQUIRE + 4,
            f"alarm {alarm} cycles after the release, timeout at {ACQUIRE}")
    h.check(not watch.ever_locked, "locked with the period held 3 % long")
    reopened = await h.until(lambda: h.value("cal_en") == 1, 10)
    h.check(reopened is not None, "no recalibration with auto_cal")
    h.plant.disturb(None)
    await lock(h, n_div)
    h.check(await h.read(ALARM) & 1, "sticky alarm not kept through the recalibration")
    h.finish()


# -----------------------------------------------------------------------------
# Monitor
# -----------------------------------------------------------------------------

class MonitorLog:
    def __init__(self):
        self.readings = []

    def cycle(self, harness, pins, out):
        if pins["cmp_clk"] and pins["mode"] == 1:
            self.readings.append((harness.cycle, pins["thr_neg"], out["cmp_q"]))

    def finish(self, harness):
        pass


async def drifting(dut, error, monper):
    """Locked, then a lasting error with auto_cal off; the alarm of the loss is cleared."""
    h = harness(dut, 24)
    log = MonitorLog()
    h.checks.append(log)
    await h.start(24, ctrl=ENABLE | MONITOR_EN, monper=monper)
    await lock(h, 24)
    await h.cycles(WINDOW)
    h.plant.disturb(freq_error=error)
    lost = await h.until(lambda: h.value("locked") == 0, 1000)
    h.check(lost is not None, f"lock held with a {error:+.1%} error")
    await h.write(ALARM, 1)
    await h.cycles(2)
    h.check(h.value("alarm") == 0, "ALARM not cleared by writing 1")
    return h, log


async def monitor_drift(dut, error):
    h, log = await drifting(dut, error, MONITOR_PERIOD)
    start = h.cycle
    raised = await h.until(lambda: h.value("alarm") == 1, 6 * 100)
    h.check(raised is not None, f"no monitor alarm with a {error:+.0%} drift")
    h.check(h.value("locked") == 0, "alarm raised while locked")
    status = await h.read(STATUS)
    fast = error < 0
    h.check(bool(status & ALARM_FAST) == fast, f"alarm_fast {bool(status & ALARM_FAST)} for {error:+.0%}")
    readings = [r for r in log.readings if r[0] > start]
    h.check(len(readings) >= 2, "fewer than two monitor comparisons")
    for cycle, negative, fast_reading in readings:
        flagged = (not fast_reading) if negative else fast_reading
        expected = negative != fast
        h.check(flagged == expected, f"monitor reading at cycle {cycle}, -theta {negative}: "
                f"flag {flagged}, expected {expected}")
    h.finish()


@cocotb.test()
async def monitor_drift_slow(dut):
    await monitor_drift(dut, +0.03)


@cocotb.test()
async def monitor_drift_fast(dut):
    await monitor_drift(dut, -0.03)


async def monitor_quiet(dut, error):
    h, log = await drifting(dut, error, MONITOR_PERIOD)
    start = len(log.readings)
    done = await h.until(lambda: len(log.readings) >= start + QUIET_READINGS, 2000)
    h.check(done is not None, f"fewer than {QUIET_READINGS} monitor comparisons "
            f"({len(log.readings) - start})")
    h.check(h.value("alarm") == 0, f"monitor alarm with a {error:+.1%} error")
    h.finish()


@cocotb.test()
async def monitor_quiet_slow(dut):
    await monitor_quiet(dut, +0.005)


@cocotb.test()
async def monitor_quiet_fast(dut):
    await monitor_quiet(dut, -0.005)


# -----------------------------------------------------------------------------
# Sticky alarm
# -----------------------------------------------------------------------------

@cocotb.test()
async def alarm_write_one_to_clear(dut):
    h = await no_band_fits(dut, "nofit_slow", 0)
    h.errors.clear()
    h.check(await h.read(ALARM) & 1, "ALARM not set")
    await h.write(ALARM, 0)
    h.check(await h.read(ALARM) & 1, "ALARM cleared by writing 0")
    await h.write(ALARM, 1)
    h.check(not await h.read(ALARM) & 1, "ALARM not cleared by writing 1")
    h.check(h.value("alarm") == 0, "alarm pin high after the clear")
    status = await h.read(STATUS)
    h.check(status & CAL_FAIL and not status & ALARM_BIT, f"STATUS {status:#x} after the clear")
    h.finish()
