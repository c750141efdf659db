# =============================================================================
# test_settle.py    Settling run from reset for the model bench
# =============================================================================

import json
import os

import cocotb

from harness import AUTO_CAL, ENABLE, Harness, load_params
from settling import PERIOD, settle_time

CAL_LIMIT  = 2500             # reference cycles from enable to the loop release
RUN_AFTER  = 1200             # closed-loop cycles recorded after the release


@cocotb.test()
async def settle_from_reset(dut):
    n_div = int(os.environ["SETTLE_N"])
    h = Harness(dut, load_params(), n_div)
    h.keep_history = True
    await h.start(n_div, ctrl=ENABLE | AUTO_CAL)
    search = await h.until(lambda: h.hier("u_search.busy") == 1, CAL_LIMIT)
    assert search is not None, "the band search did not start"
    search_cycle = h.cycle
    await h.until(lambda: h.value("pfd_rst") == 0 or h.hier("u_seq.cal_fail") == 1, CAL_LIMIT)
    cal_fail = h.hier("u_seq.cal_fail") == 1
    result = {"n": n_div, "cal_fail": cal_fail, "band": h.value("band"), "rc": h.value("rc"),
              "trim": h.value("trim"), "fine": h.value("fine"), "dir": h.value("dir")}
    if not cal_fail:
        await h.cycles(RUN_AFTER)
        phases = [out["phase_error"] for cycle, _, out in h.history if cycle >= search_cycle]
        settle, final = settle_time(phases, 0, PERIOD)
        result.update(settle_ns=settle * 1e9, final_phase_ps=final * 1e12,
                      vctrl=h.out["vctrl"], locked=h.value("locked") == 1)
    else:
        result.update(settle_ns=None, final_phase_ps=None, vctrl=h.out["vctrl"], locked=False)
    with open(os.environ["SETTLE_OUT"], "w") as handle:
        json.dump(result, handle, indent=1)
