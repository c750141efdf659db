# =============================================================================
# test_reset.py    Outputs of pll_ctrl after reset, Icarus
# =============================================================================

import json
import os

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("reg_rdata", "band", "rc", "trim", "fine", "dir", "cal_en", "park", "pfd_rst",
           "div_rst", "det_rst", "det_en", "ofs_en", "mode", "thr", "thr_neg", "int_rst",
           "cmp_clk", "p", "s", "locked", "alarm")


def unknown(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    # Inputs known, no clock edge yet: only the asynchronous reset acts
    dut.ref_clk.value = 0
    dut.fb.value = 0
    dut.cmp_q.value = 0
    dut.coincide.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.rst_n.value = 1
    await Timer(1, "ns")
    before = unknown(dut)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    during = unknown(dut)

    # Reference and feedback running, reset released
    for _ in range(4):
        dut.ref_clk.value = 1
        dut.fb.value = 1
        await Timer(1600, "ps")
        dut.ref_clk.value = 0
        dut.fb.value = 0
        await Timer(1600, "ps")
    dut.rst_n.value = 1
    for _ in range(8):
        dut.ref_clk.value = 1
        dut.fb.value = 1
        await Timer(1600, "ps")
        dut.ref_clk.value = 0
        dut.fb.value = 0
        await Timer(1600, "ps")
    after = unknown(dut)

    dut._log.info("unknown before reset: %s", before)
    report = {"before_reset": before, "during_reset": during, "after_release": after,
              "unknown": sorted(set(during) | set(after))}
    with open(os.environ["RESET_REPORT"], "w") as handle:
        json.dump(report, handle, indent=1)
    assert not report["unknown"], f"unknown after reset: {report['unknown']}"
