#!/usr/bin/env python3
# ============================================================================
# logic.py    Logic bench of pll_control under cocotb and Icarus
# ============================================================================

import importlib
import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES_DIR = os.path.join(ROOT, "tests", "cases")
BENCH_DIR = os.path.join(ROOT, "tests", "logic")
MODULES   = ["control_cases", "library_cases"]
SOURCES   = [os.path.join(ROOT, "rtl", name)
             for name in ("pll_control.sv", "divided_count.sv", "integral_path.sv")]


def read_records(path):
    records = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise ValueError(f"{path}:{number}: {error}") from error
    return records


def read_tests(path):
    """Names of the tests in cocotb's results file, and those that failed."""
    tree = ElementTree.parse(path)
    names, failed = [], []
    for case in tree.iter("testcase"):
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return names, failed


def summarise(records, names, failed, expected):
    """Failures are failed checks, tests that stopped with an error, and
    tests that never ran."""
    checks = [r for r in records if "check" in r]
    missing = sorted(set(expected) - set(names))
    failures = sum(1 for r in checks if not r["ok"]) + len(failed) + len(missing)
    unknown = [r["reset_unknown_bits"] for r in records if "reset_unknown_bits" in r]
    return checks, missing, failures, unknown


def main():
    place = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(place, exist_ok=True)
    results = os.path.join(place, "logic_results.jsonl")
    results_xml = os.path.join(place, "results.xml")
    for path in (results, results_xml):
        if os.path.exists(path):
            os.remove(path)
    open(results, "w").close()

    # The library is built into the run folder, so that a copy of the project
    # with a changed source is tested on its own build.
    library = os.environ.get("LIBOVESTA")
    if not library:
        library = os.path.join(place, "sw", "libovesta.so")
        build = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "sw"),
                                f"OUT={os.path.dirname(library)}"],
                               capture_output=True, text=True)
        if build.returncode != 0:
            print(f"logic: libovesta did not build\n{build.stdout}{build.stderr}")
            return 1
    if not os.path.exists(library):
        print(f"logic: {library} is missing (make sw builds it)")
        return 1

    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("logic: Icarus Verilog (iverilog, vvp) is not on the path")
        return 1
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"logic: cocotb can't be imported ({error})")
        return 1

    sys.path.insert(0, BENCH_DIR)
    os.environ["LOGIC_RESULTS"] = results
    os.environ["LOGIC_CASES"] = CASES_DIR
    os.environ["LIBOVESTA"] = library
    os.environ["LOGIC_TOP_SOURCE"] = SOURCES[0]
    expected = []
    for name in MODULES:
        module = importlib.import_module(name)
        expected += [test for test in dir(module) if not test.startswith("_")
                     and type(getattr(module, test)).__module__ == "cocotb._decorators"]

    started = time.monotonic()
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="pll_control",
                     build_dir=os.path.join(place, "sim_build"), always=True,
                     timescale=("1ns", "1ps"), log_file=os.path.join(place, "build.log"))
        runner.test(test_module=MODULES, hdl_toplevel="pll_control",
                    build_dir=os.path.join(place, "sim_build"), test_dir=place,
                    extra_env={"LOGIC_RESULTS": results, "LOGIC_CASES": CASES_DIR,
                               "LIBOVESTA": library, "LOGIC_TOP_SOURCE": SOURCES[0],
                               "PYTHONPATH": os.pathsep.join([BENCH_DIR] + sys.path)},
                    results_xml=results_xml, log_file=os.path.join(place, "test.log"))
    except Exception as error:
        print(f"logic: the simulation did not run ({error})")
        return 1
    seconds = time.monotonic() - started

    if not os.path.exists(results_xml):
        print("logic: cocotb wrote no results file")
        return 1
    records = read_records(results)
    names, failed = read_tests(results_xml)
    checks, missing, failures, unknown = summarise(records, names, failed, expected)
    if not expected or not checks:
        print("logic: no case ran")
        return 1

    # Table of cases
    print(f"{'case':40s} {'checks':>6s} {'failed':>6s}")
    cases = {}
    for record in checks:
        total, bad = cases.get(record["case"], (0, 0))
        cases[record["case"]] = (total + 1, bad + (not record["ok"]))
    for case, (total, bad) in cases.items():
        print(f"{case:40s} {total:6d} {bad:6d}")
    for record in checks:
        if not record["ok"]:
            print(f"FAIL  {record['case']}: {record['check']} {record['detail']}")
    for name in failed:
        print(f"ERROR test {name} stopped with an error (see {place}/test.log)")
    for name in missing:
        print(f"ERROR test {name} did not run")

    print(f"run_seconds = {seconds:.0f}")
    print(f"checks = {len(checks)}")
    print(f"failures = {failures}")
    if len(unknown) != 1:
        print(f"logic: the reset test gave {len(unknown)} counts of unknown bits, not one")
        return 1
    print(f"reset_unknown_bits = {unknown[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
