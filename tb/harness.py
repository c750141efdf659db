# =============================================================================
# harness.py    Reference, feedback and plant around pll_ctrl
# =============================================================================

import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, os.environ.get("PLANT_DIR", str(ROOT / "model")))

from plant import Plant  # noqa: E402

PERIOD     = 3.2e-9
PERIOD_FS  = 3_200_000
SAMPLE_FS  = 1_000            # pins sampled this far ahead of the edge
COINCIDE   = 100e-12          # short PFD pulse
FB_WIDTH   = 0.45             # fb high time, share of its period

# Register addresses
CTRL, NDIV, BAND, TRIM, MONPER, STATUS, ALARM = range(7)

# CTRL and STATUS bits
ENABLE, AUTO_CAL, MONITOR_EN, FORCE_BAND = 1, 2, 4, 8
LOCKED, CAL_DONE, CAL_FAIL, ALARM_BIT, ALARM_FAST, REF_LOST, ERR = (1 << i for i in range(7))

PINS = ("band", "rc", "trim", "fine", "dir", "cal_en", "park", "pfd_rst", "div_rst",
        "det_rst", "det_en", "ofs_en", "mode", "thr", "thr_neg", "int_rst", "cmp_clk",
        "p", "s")


def fs(seconds):
    return int(round(seconds * 1e15))


def load_params(path=None):
    path = path or os.environ["PLANT_FILE"]
    with open(path) as handle:
        return json.load(handle)


def n_of(pins):
    return 4 * pins["p"] + pins["s"]


class Harness:
    """Drives ref and fb around the RTL, steps the plant once a reference period."""

    def __init__(self, dut, params, n_div, seed=0):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, n_div, seed)
        self.rng = random.Random(seed)
        self.cycle = 0
        self.running = True
        self.stopped = False
        self.jitter_ps = None
        self.fb_ratio = None
        self.fb_offset = 0.0
        self.stand_in_next = None
        self.out = None
        self.pins = None
        self.history = []
        self.keep_history = False
        self.errors = []
        self.checks = []
        self.open_out = None
        self.legs = 0
        self.last_edge = None

    # -------------------------------------------------------------------------
    # Checks
    # -------------------------------------------------------------------------

    def check(self, condition, message):
        if not condition:
            self.errors.append(f"cycle {self.cycle}: {message}")
            self.dut._log.error("check failed at cycle %d: %s", self.cycle, message)
        return bool(condition)

    def finish(self):
        for check in self.checks:
            check.finish(self)
        assert not self.errors, f"{len(self.errors)} failed checks: " + "; ".join(self.errors[:5])

    # -------------------------------------------------------------------------
    # Clocks
    # -------------------------------------------------------------------------

    async def reset(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.cmp_q.value = 0
        dut.coincide.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        await Timer(1, "ns")
        cocotb.start_soon(self.reference())
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.ref_clk)

    def sample(self):
        pins = {}
        for name in PINS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.check(False, f"{name} is unknown ({value})")
                pins[name] = 0
            else:
                pins[name] = int(value)
        return pins

    async def reference(self):
        # The plant steps on the pins held over the period that ends,
        # SAMPLE_FS ahead of the edge, and its cmp_q and phase error (of the
        # previous edge's PFD pulse) are applied there, so that the logic
        # samples them on this edge as it would the comparator's latch and the
        # coincidence gate.
        dut = self.dut
        while True:
            pins = self.sample()
            if self.stopped:
                await self.free_feedback()
                continue
            self.cycle += 1
            self.pins = pins
            if self.stand_in and not pins["pfd_rst"]:
                # The stand-in feedback replaces the plant from the release
                self.out = dict(self.out, cmp_q=0, phase_error=None)
            else:
                self.out = self.plant.step(self.plant_pins(pins))
            if pins["cal_en"]:
                self.open_out = self.out
            dut.cmp_q.value = int(self.out["cmp_q"])
            phase = self.out["phase_error"]
            dut.coincide.value = int(phase is not None and abs(phase) < COINCIDE)
            for check in self.checks:
                check.cycle(self, pins, self.out)
            if self.keep_history:
                self.history.append((self.cycle, pins, self.out))
            await Timer(SAMPLE_FS, "fs")
            dut.ref_clk.value = 1
            self.schedule_feedback(pins, self.out)
            await Timer(PERIOD_FS // 2, "fs")
            dut.ref_clk.value = 0
            await Timer(PERIOD_FS // 2 - SAMPLE_FS, "fs")

    def plant_pins(self, pins):
        """The logic turns a threshold leg on for exactly one period inside the
        window, which is the threshold's whole charge. The plant takes the legs
        as a level at the strobe, so the legs seen since the detector restart
        are passed on to it there."""
        if pins["det_rst"] or pins["int_rst"]:
            self.legs = 0
        self.legs |= pins["thr"]
        if pins["cmp_clk"]:
            return dict(pins, thr=self.legs)
        return pins

    # -------------------------------------------------------------------------
    # Feedback edges
    # -------------------------------------------------------------------------

    @property
    def stand_in(self):
        return self.jitter_ps is not None or self.fb_ratio is not None

    def feedback_period(self, pins, out):
        if not out["freq"]:
            return None
        return n_of(pins) / out["freq"]

    def schedule_feedback(self, pins, out):
        """Edges in this reference period: the plant's next edge, and any more
        that the divided period puts before the next reference edge. The plant
        predicts an edge not yet launched, so an edge predicted just past the
        next reference edge may fire inside its step and never be reported,
        and one predicted just before it may be reported again: both are
        caught against the last edge driven."""
        now = get_sim_time("fs") * 1e-15
        if self.stand_in and not pins["pfd_rst"]:
            self.stand_in_feedback(now)
            return
        self.stand_in_next = None
        delay = out["fb_delay"]
        if delay is None:
            self.last_edge = None
            return
        period = self.feedback_period(pins, out) or PERIOD
        edge = now + delay
        if self.last_edge is not None:
            if edge - self.last_edge < period / 2:
                edge += period
            missed = int(round((edge - self.last_edge) / period)) - 1
            for _ in range(max(missed, 0)):
                self.launch(1e-15, period)
                self.last_edge = now
        while edge < now + PERIOD:
            self.launch(max(edge - now, 1e-15), period)
            self.last_edge = edge
            edge += period

    def stand_in_feedback(self, now):
        """Edges every fb_ratio reference periods from the first reference
        edge after the release plus fb_offset, each moved by a uniform draw
        within jitter_ps. They are launched one period ahead."""
        ratio = self.fb_ratio or 1.0
        jitter = (self.jitter_ps or 0) * 1e-12
        self.last_edge = None
        if self.stand_in_next is None:
            self.stand_in_next = now + PERIOD + self.fb_offset
        while self.stand_in_next < now + 2 * PERIOD:
            delay = self.stand_in_next - now + self.rng.uniform(-jitter, jitter)
            self.launch(delay, ratio * PERIOD / 2)
            self.stand_in_next += ratio * PERIOD

    def launch(self, delay, period):
        cocotb.start_soon(self.pulse(fs(delay), fs(period * FB_WIDTH)))

    async def pulse(self, delay, width):
        await Timer(delay, "fs")
        self.dut.fb.value = 1
        await Timer(max(width, 1000), "fs")
        self.dut.fb.value = 0

    async def free_feedback(self):
        # Without a reference the oscillator holds its last frequency
        period = self.feedback_period(self.pins, self.out) or PERIOD
        self.dut.fb.value = 1
        await Timer(fs(period * FB_WIDTH), "fs")
        self.dut.fb.value = 0
        await Timer(fs(period * (1 - FB_WIDTH)), "fs")

    # -------------------------------------------------------------------------
    # Register port
    # -------------------------------------------------------------------------

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_wr.value = 1
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.reg_wr.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = addr
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        return int(dut.reg_rdata.value)

    async def start(self, n_div, ctrl=ENABLE | AUTO_CAL | MONITOR_EN, monper=None):
        await self.reset()
        await self.write(NDIV, n_div)
        if monper is not None:
            await self.write(MONPER, monper)
        await self.write(CTRL, ctrl)

    # -------------------------------------------------------------------------
    # Waits
    # -------------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Reference cycles until condition() holds, or None after limit."""
        for count in range(limit):
            if condition():
                return count
            await RisingEdge(self.dut.ref_clk)
        return None

    def value(self, name):
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else None

    def hier(self, path):
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        value = handle.value
        return int(value) if value.is_resolvable else None


# -----------------------------------------------------------------------------
# Running checks on every reference period
# -----------------------------------------------------------------------------

class SequenceCheck:
    """Calibration pins against the comparison timing, every period."""

    def __init__(self, band_wait=3):
        self.band_wait = band_wait
        self.since_band = 99
        self.since_fine = 99
        self.previous = None
        self.thr_run = 0
        self.restarts = 0

    def cycle(self, harness, pins, out):
        previous = self.previous or pins
        self.since_band = 0 if pins["band"] != previous["band"] else self.since_band + 1
        self.since_fine = 0 if (pins["fine"], pins["dir"]) != (previous["fine"], previous["dir"]) \
            else self.since_fine + 1

        if pins["cal_en"]:
            harness.check(pins["park"] and pins["pfd_rst"], "loop open without park and PFD reset")

        # The plant's own test of the comparison sequence. A search step at a
        # band far from the target may end before the feedback edges, and the
        # logic reads it from the edge count instead.
        searching = pins["mode"] == 0 and not pins["ofs_en"] and pins["fine"] == 0
        if pins["cmp_clk"] and "valid" in out and not searching:
            harness.check(out["valid"] == 1, f"comparison not valid for the plant (mode {pins['mode']}, "
                          f"ofs_en {pins['ofs_en']})")

        # The detector restart sees a band held for at least the band wait
        if previous["det_rst"] and not pins["det_rst"] and pins["mode"] == 0:
            self.restarts += 1
            if pins["cal_en"]:
                harness.check(self.since_band >= self.band_wait,
                              f"detector restarted {self.since_band} cycles after a band change")
            harness.check(pins["div_rst"] == 0 or pins["ofs_en"],
                          "divider not restarted with the detector in calibration")
        if pins["cal_en"] and not pins["det_rst"]:
            harness.check(pins["band"] == previous["band"], "band changed while measuring")

        # Threshold legs on for exactly one period
        self.thr_run = self.thr_run + 1 if pins["thr"] else 0
        harness.check(self.thr_run <= 1, "threshold leg on for more than one period")
        if pins["cmp_clk"]:
            harness.check(not pins["int_rst"], "comparator strobed with the integrators in reset")
        self.previous = pins

    def finish(self, harness):
        pass
