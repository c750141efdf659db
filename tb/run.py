#!/usr/bin/env python3
# =============================================================================
# run.py    Builds pll_ctrl in Icarus and runs its cocotb benches
# =============================================================================

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
TB      = ROOT / "tb"
MODEL   = Path(os.environ.get("PLANT_DIR", ROOT / "model"))
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = ("compare_step", "band_search", "pll_seq", "lock_detect", "ref_watchdog",
           "monitor_sched", "pll_regs", "pll_ctrl")


def sources(rtl=ROOT / "rtl"):
    return [Path(rtl) / f"{name}.sv" for name in SOURCES]


def runner(folder, rtl=ROOT / "rtl"):
    from cocotb_tools.runner import get_runner
    icarus = get_runner("icarus")
    icarus.build(sources=sources(rtl), hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                 timescale=("1ns", "1fs"), always=True, log_file=folder / "build.log")
    return icarus


def run_module(icarus, folder, module, name, env, cases=None):
    """One cocotb module, or the named cases of it; returns (tests, failed) from its results file."""
    results = folder / f"{name}.xml"
    if results.exists():
        results.unlink()
    environment = {"PYTHONPATH": os.pathsep.join([str(TB), os.environ.get("PYTHONPATH", "")]),
                   "PLANT_DIR": str(MODEL)}
    environment.update(env)
    icarus.test(test_module=module, hdl_toplevel="pll_ctrl", test_dir=folder,
                build_dir=folder / "sim_build", results_xml=results, extra_env=environment, testcase=cases,
                log_file=folder / f"{name}.log")
    return read_results(results)


def read_results(path):
    if not Path(path).exists():
        raise RuntimeError(f"no cocotb results in {path}")
    root = ElementTree.parse(path).getroot()
    tests, failed, names = 0, 0, []
    for case in root.iter("testcase"):
        tests += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed += 1
            names.append(case.get("name"))
    if tests == 0:
        raise RuntimeError(f"no test ran in {path}")
    return tests, failed, names


def plant_file(corner):
    path = MODEL / f"plant_{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"plant table {path} is missing")
    return path


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

def bench(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    icarus = runner(folder)
    failures, cases = 0, 0
    for corner in CORNERS:
        tests, failed, names = run_module(icarus, folder, "test_logic", f"logic_{corner}",
                                          {"PLANT_FILE": str(plant_file(corner))})
        cases += tests
        failures += failed
        for name in names:
            print(f"failed: {corner} {name}")
    unknown = reset_unknowns(icarus, folder)
    for name in unknown:
        print(f"unknown after reset: {name}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {len(unknown)}")
    return failures, len(unknown)


def cases(folder, corner, names):
    """Named cases of the logic bench at one plant corner; the failed ones."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    icarus = runner(folder)
    tests, failed, failed_names = run_module(icarus, folder, "test_logic", f"cases_{corner}",
                                             {"PLANT_FILE": str(plant_file(corner))}, cases=list(names))
    if tests != len(names):
        raise RuntimeError(f"{tests} of {len(names)} named cases ran")
    for name in failed_names:
        print(f"failed: {corner} {name}")
    print(f"cases = {tests}")
    print(f"failures = {failed}")
    return failed


def reset_unknowns(icarus, folder):
    """Outputs still X or Z in or after reset, from the Icarus reset test."""
    report = folder / "reset_unknowns.json"
    if report.exists():
        report.unlink()
    run_module(icarus, folder, "test_reset", "reset", {"RESET_REPORT": str(report)})
    if not report.exists():
        raise RuntimeError("the reset test wrote no count")
    return json.loads(report.read_text())["unknown"]


def settle(plant, n_values, out, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    icarus = runner(folder)
    results = {}
    for n_div in n_values:
        record = folder / f"settle_{n_div}.json"
        if record.exists():
            record.unlink()
        tests, failed, _ = run_module(icarus, folder, "test_settle", f"settle_{n_div}",
                                      {"PLANT_FILE": str(Path(plant).resolve()),
                                       "SETTLE_N": str(n_div), "SETTLE_OUT": str(record)})
        if not record.exists():
            raise RuntimeError(f"the settling run at N = {n_div} wrote no result")
        results[str(n_div)] = json.loads(record.read_text())
    Path(out).write_text(json.dumps({"plant": str(plant), "runs": results}, indent=1) + "\n")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="pll_ctrl benches in Icarus through cocotb")
    commands = parser.add_subparsers(dest="command", required=True)
    run_bench = commands.add_parser("bench", help="closed-loop cases at every plant corner, reset test")
    run_bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    run_settle = commands.add_parser("settle", help="settling and calibration from reset")
    run_settle.add_argument("--plant", required=True, help="plant parameter table (JSON)")
    run_settle.add_argument("--n", default="16,20,24", help="comma-separated N values")
    run_settle.add_argument("--out", required=True, help="result file (JSON)")
    run_settle.add_argument("--dir", default="build/logic_settle")
    run_cases = commands.add_parser("cases", help="named closed-loop cases at one plant corner")
    run_cases.add_argument("--corner", choices=CORNERS, default="tt")
    run_cases.add_argument("--dir", default="build/logic_cases")
    run_cases.add_argument("names", nargs="+", help="case names of tb/test_logic.py")
    args = parser.parse_args(argv)

    if args.command == "bench":
        bench(args.dir)
    elif args.command == "cases":
        return 1 if cases(args.dir, args.corner, args.names) else 0
    else:
        n_values = [int(value) for value in args.n.split(",")]
        for n_div in n_values:
            if not 16 <= n_div <= 24:
                parser.error(f"N = {n_div} is outside 16 to 24")
        settle(args.plant, n_values, args.out, args.dir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
