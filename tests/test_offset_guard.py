# =============================================================================
# test_offset_guard.py    Offset bench: guarded trim decisions
# =============================================================================

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import ngspice
import offset
from test_offset import NETLIST, bisection_text, corner

ROOT = Path(__file__).resolve().parent.parent
GUARD = offset.GUARD


# -----------------------------------------------------------------------------
# Probe run and guarded decision
# -----------------------------------------------------------------------------

def probe_text(low, high, turn, vdd=0.7):
    """What the probe deck prints, to six digits as ngspice does, for a comparator turning at `turn`."""
    return "".join(f"probe {index} at {point:.6g} split {vdd if point > turn else -vdd:.6g} end 5E-10\n"
                   for index, point in enumerate((low, high)))


def read(reading, turn, guard=GUARD):
    text = probe_text(reading - guard, reading + guard, turn)
    return offset.read_probes(offset.probe_passes(text, 0.7), reading, guard)


def test_probes_of_a_turn_on_either_side_and_inside_the_band():
    reading = 1.2345678e-3
    assert read(reading, reading - GUARD - 0.05e-3) == 1
    assert read(reading, reading + GUARD + 0.05e-3) == 0
    assert read(reading, reading - GUARD + 0.05e-3) is None
    assert read(reading, reading + GUARD - 0.05e-3) is None
    assert read(-12.345678e-3, -9.0e-3) == 0 and read(-12.345678e-3, -15.0e-3) == 1


def test_probes_refuse_a_band_narrower_than_the_guard_or_turned_over():
    reading = -3.4e-3
    for low, high in ((reading - GUARD / 2, reading + GUARD / 2), (reading, reading + 2 * GUARD),
                      (reading + GUARD, reading - GUARD)):
        passes = offset.probe_passes(probe_text(low, high, reading - 2e-3), 0.7)
        with pytest.raises(ValueError):
            offset.read_probes(passes, reading)
    with pytest.raises(ValueError):
        offset.read_probes([(reading - GUARD, 1), (reading + GUARD, 0)], reading)
    for bad in (np.nan, np.inf):
        with pytest.raises(ValueError):
            offset.read_probes([(0.0, 0), (0.0, 0)], bad)
    with pytest.raises(ValueError):
        offset.read_probes([(reading - GUARD, 0)], reading)


def test_probes_refuse_a_garbled_run():
    reading = 2.0e-3
    text = probe_text(reading - GUARD, reading + GUARD, reading + 1e-3)
    broken = [
        "",
        text.splitlines()[0] + "\n",
        text.replace("probe 1", "probe 2"),
        text.replace("probe 1 at", "probe 1 near"),
        text + text.splitlines()[1].replace("probe 1", "probe 2") + "\n",
        text.replace("end 5E-10", "end 2.1E-10", 1),
        text.replace("split -0.7 ", "split -0.2 ", 1),
    ]
    for garbled in broken:
        with pytest.raises(ValueError):
            offset.read_probes(offset.probe_passes(garbled, 0.7), reading)
    shifted = text.replace(f"at {reading - GUARD:.6g}", f"at {reading - GUARD + 0.01e-3:.6g}")
    with pytest.raises(ValueError):
        offset.read_probes(offset.probe_passes(shifted, 0.7), reading)


def test_probe_deck_floats_the_trimmed_comparator_from_each_point():
    elements = offset.flatten(offset.subcircuits(NETLIST), "inner", ["vm", "vr", "0"], "xfc_xcmp_")
    deck = offset.probe_deck(corner(), elements, 5, 40, 0.7e-3, 1.7e-3)
    assert deck.startswith("* offset bench: comparator probes, seed 5, code 40\n")
    assert "vt3    t3   0 {vdd*1}" in deck and "vt0    t0   0 {vdd*0}" in deck
    assert "let point = 0.0007\n" in deck and "let point = 0.0017\n" in deck
    assert deck.index("0.0007\n") < deck.index("0.0017\n")
    assert ".ic v(vm)={vdd/2 + dv/2} v(vr)={vdd/2 - dv/2}" in deck
    assert "rp     sp   vm  1e+12" in deck
    assert deck.count("tran 0.2p") == 2 and deck.count("reset") == 2
    # the trip search keeps its 100 ohm drive and no start values
    trip = offset.trip_deck(corner(), elements, 5, 40)
    assert "rp     sp   vm  100.0" in trip and ".ic" not in trip


# -----------------------------------------------------------------------------
# Checks of a finished search
# -----------------------------------------------------------------------------

def edges(reading, below, above=None):
    return [(reading - GUARD, below), (reading + GUARD, below if above is None else above)]


def trail_of(reading=1.0e-3):
    return [
        (32, 1, reading, None),
        (16, 0, None, edges(reading, 0)),
        (24, 1, None, edges(reading, 1)),
        (20, 0, reading + 0.01e-3, edges(reading, 0, 1)),
        (22, 1, None, edges(reading + 0.01e-3, 1)),
    ]


def test_check_trail_passes_probes_on_the_side_of_their_decision():
    assert offset.check_trail(trail_of())
    assert offset.check_trail(trail_of(-4.0e-3))


def test_check_trail_catches_a_wrong_or_unguarded_prediction():
    flipped = trail_of()
    flipped[1] = (16, 1, None, flipped[1][3])
    inside = trail_of()
    inside[2] = (24, 1, None, [(1.0e-3 - GUARD / 2, 1), (1.0e-3 + GUARD / 2, 1)])
    stale = trail_of()
    stale[4] = (22, 1, None, edges(1.1e-3, 1))
    straddle = trail_of()
    straddle[1] = (16, 0, None, edges(1.0e-3, 0, 1))
    early = trail_of()[1:]
    bare = trail_of()
    bare[1] = (16, 0, None, None)
    short = trail_of()
    short[1] = (16, 0, None, edges(1.0e-3, 0)[:1])
    undecided = trail_of()
    undecided[0] = (32, None, 1.0e-3, None)
    for broken in (flipped, inside, stale, straddle, early, bare, short, undecided):
        with pytest.raises(ValueError):
            offset.check_trail(broken)


# -----------------------------------------------------------------------------
# A whole seed against stand-in runs
# -----------------------------------------------------------------------------

STEP = 0.36e-3
LEAN = 0.2e-3                      # the path turns this far below the comparator alone


def alone_trip(code, at_32):
    return at_32 - (code - 32) * STEP


class StandIn:
    """Comparator and path of one seed, in place of ngspice."""

    def __init__(self, reading, at_32):
        self.reading, self.at_32 = reading, at_32
        self.paths, self.probes = [], []

    def run_timed(self, deck, folder, name):
        return self.run(deck, folder, name), 0.1

    def run(self, deck, folder, name):
        code = int(re.search(r"code (\d+)", deck.splitlines()[0]).group(1))
        turn = alone_trip(code, self.at_32)
        if name == "probe":
            self.probes.append(code)
            points = [float(value) for value in re.findall(r"^let point = (\S+)$", deck, re.MULTILINE)]
            return probe_text(*points, turn)
        low = float(re.search(r"^let low = (\S+)$", deck, re.MULTILINE).group(1))
        high = float(re.search(r"^let high = (\S+)$", deck, re.MULTILINE).group(1))
        passes = int(re.search(r"^while pass < (\d+)$", deck, re.MULTILINE).group(1))
        return bisection_text(turn, low=low, high=high, passes=passes)

    def compare_run(self, corner, elements, seed, code, folder, error=0.0, latency=0.0, offset_trim=True):
        if not offset_trim:
            return {"difference": self.reading - 2e-3, "bit": 0}
        self.paths.append(code)
        difference = self.reading + 1e-6 * (code - 32)
        bit = int(difference > alone_trip(code, self.at_32) - LEAN)
        return {"difference": difference, "bit": bit, "copy_delay": 40e-12}


def path_search(stand_in):
    """Final code and decisions with every trial on the path."""
    code, trail = 0, []
    for bit in offset.trial_codes():
        trial = code | (1 << bit)
        decided = stand_in.compare_run(None, None, 1, trial, None)["bit"]
        trail.append((trial, decided))
        code = offset.next_code(trial, bit, decided)
    stand_in.paths.clear()
    return code, trail


def run_seed(module, monkeypatch, stand_in):
    monkeypatch.setattr(ngspice, "run_timed", stand_in.run_timed)
    monkeypatch.setattr(module, "compare_run", stand_in.compare_run)
    comparator = offset.flatten(offset.subcircuits(NETLIST), "inner", ["vm", "vr", "0"], "xfc_xcmp_")
    return module.trim_seed(corner(), [], comparator, 1, STEP)


SEEDS = ((+1.14e-3, -5.45e-3), (-4.38e-3, +2.15e-3), (+9.40e-3, +0.75e-3), (-0.76e-3, +0.25e-3))


@pytest.mark.parametrize("reading, at_32", SEEDS)
def test_guarded_seed_keeps_every_path_decision(monkeypatch, reading, at_32):
    stand_in = StandIn(reading, at_32)
    code, decisions = path_search(stand_in)
    result = run_seed(offset, monkeypatch, stand_in)
    assert result["code"] == code
    assert [(trial, bit) for trial, bit, *_ in result["trail"]] == decisions
    assert result["predicted"] == 6 - len(stand_in.paths)
    assert len(stand_in.probes) == 5
    assert stand_in.paths[0] == 32 and 1 <= len(stand_in.paths) <= 6
    # every predicted trial lies beyond the guard from the path's turn
    for trial, bit, difference, probes in result["trail"]:
        if difference is None:
            assert abs(alone_trip(trial, at_32) - reading) > GUARD
    assert result["path"] == pytest.approx(reading, abs=0.05e-3)
    assert result["copy_delay"] == pytest.approx(40e-12)


def test_guarded_seed_predicts_far_trials_and_runs_near_ones(monkeypatch):
    # path offset 9.4 mV: code 32 is far off, the last trials are near the turn
    stand_in = StandIn(+9.40e-3, +0.75e-3)
    result = run_seed(offset, monkeypatch, stand_in)
    kinds = ["probe" if difference is None else "path" for _, _, difference, _ in result["trail"]]
    assert kinds[0] == "path" and kinds[1] == "probe" and kinds[-1] == "path"
    assert result["predicted"] == kinds.count("probe") >= 2


def test_a_lean_wider_than_the_guard_passes_unseen(monkeypatch):
    # The guard holds only while the path and the floating comparator agree
    # to within it. A path leaning 0.7 mV ends this seed one code off, and
    # nothing in the bench can see it without running every trial.
    monkeypatch.setattr(__import__(__name__), "LEAN", 0.7e-3)
    stand_in = StandIn(+1.14e-3, -5.45e-3)
    code, _ = path_search(stand_in)
    assert run_seed(offset, monkeypatch, stand_in)["code"] == code + 1


def test_a_garbled_probe_run_fails_the_seed(monkeypatch):
    stand_in = StandIn(+1.14e-3, -5.45e-3)
    clean = stand_in.run

    def garbled(deck, folder, name):
        text = clean(deck, folder, name)
        return text.replace("probe 1", "probe one") if name == "probe" else text

    stand_in.run = garbled
    stand_in.run_timed = lambda deck, folder, name: (garbled(deck, folder, name), 0.1)
    with pytest.raises(ValueError):
        run_seed(offset, monkeypatch, stand_in)


# -----------------------------------------------------------------------------
# Deliberate test bugs, each applied to a copy of the bench
# -----------------------------------------------------------------------------

FAULTS = {
    "inside": '''\
Deliberate test bug: the trim trials are predicted with a quarter of the
guard, so some predictions lie inside the band. The offset bench must
refuse a seed run with this patch applied.

--- a/benches/offset.py
+++ b/benches/offset.py
@@ -400,10 +400,10 @@
 
 def predict_trial(corner, comparator, seed, code, difference, folder):
     """Guarded decision at a trial code, with the probe passes it rests on."""
-    low, high = difference - GUARD, difference + GUARD
+    low, high = difference - GUARD / 4, difference + GUARD / 4
     text = timed_run(probe_deck(corner, comparator, seed, code, low, high), folder, "probe", "probe")
     passes = probe_passes(text, corner.vdd)
-    return read_probes(passes, difference), passes
+    return read_probes(passes, difference, GUARD / 4), passes
 
 
 def check_trail(trail, guard=GUARD):
''',
    "sign": '''\
Deliberate test bug: a guarded trial takes the opposite of the decision
that the comparator alone gave on both sides of the band. The offset bench
must refuse a seed run with this patch applied.

--- a/benches/offset.py
+++ b/benches/offset.py
@@ -394,7 +394,7 @@
     if (below, above) == (1, 0):
         raise ValueError("the comparator turns to 0 above its turn to 1")
     if below == above:
-        return below
+        return 1 - below
     return None
 
 
''',
}


def patched_bench(tmp_path, fault):
    copy = tmp_path / "benches" / "offset.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "benches" / "offset.py", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], input=FAULTS[fault], text=True, check=True)
    spec = importlib.util.spec_from_file_location(f"offset_{fault}", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_a_planted_guard_fault_fails_the_seed(tmp_path, monkeypatch, fault):
    module = patched_bench(tmp_path, fault)
    with pytest.raises(ValueError, match="without a comparator turn"):
        run_seed(module, monkeypatch, StandIn(+9.40e-3, +0.75e-3))


def test_the_unpatched_copy_passes_the_same_seed(tmp_path, monkeypatch):
    copy = tmp_path / "offset.py"
    shutil.copy(ROOT / "benches" / "offset.py", copy)
    spec = importlib.util.spec_from_file_location("offset_copy", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert run_seed(module, monkeypatch, StandIn(+9.40e-3, +0.75e-3))["predicted"] >= 2


def test_cpu_is_summed_by_kind_of_run(monkeypatch):
    seconds = iter([1.5, 0.25, 2.0])
    monkeypatch.setattr(ngspice, "run_timed", lambda deck, folder, name: (deck.upper(), next(seconds)))
    monkeypatch.setattr(offset, "CPU", {})
    assert offset.timed_run("path one", "f", "case", "path") == "PATH ONE"
    offset.timed_run("probe", "f", "probe", "probe")
    offset.timed_run("path two", "f", "case", "path")
    assert offset.CPU == {"path": (2, 3.5), "probe": (1, 0.25)}
