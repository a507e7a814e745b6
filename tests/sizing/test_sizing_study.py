#!/usr/bin/env python3
# Sizing study measurement helpers

import importlib.util
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "sizing_study.py"

GOOD_LOG = """Circuit: * DML sizing chain tt_test
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
leakage 0 -5.1e-11 0 0
leakage 1 -6.2e-11 -1.0e-15 0
sizing_done
"""


def load():
    # Keep the script folder free of a bytecode cache
    sys.dont_write_bytecode = True
    spec = importlib.util.spec_from_file_location("sizing_study", SCRIPT)
    if spec is None:
        raise RuntimeError(f"cannot load {SCRIPT}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expect_failure(study, action, message):
    try:
        action()
    except study.StudyError as error:
        if message not in str(error):
            return f"failed with '{error}', which does not say '{message}'"
        return None
    return "passed, but it must fail"


def main():
    print(f"sizing tests: loading {SCRIPT}", flush=True)
    try:
        study = load()
        import numpy as np
    except Exception as error:
        print(f"sizing tests: FAILED: cannot load the script: {error}")
        return 1

    # A rising ramp from 0 to 1.2 V between 1 and 2 ns
    times = np.linspace(0.0, 3e-9, 301)
    ramp = np.clip((times - 1e-9) / 1e-9, 0.0, 1.0) * 1.2

    checks = []

    def check(name):
        def register(function):
            checks.append((name, function))
            return function
        return register

    @check("crossing in the window is interpolated")
    def _():
        found = study.crossing(times, ramp, 0.6, True, 0.0, 3e-9, "ramp")
        return None if abs(found - 1.5e-9) < 1e-15 else f"found {found:.6g} s, not 1.5e-09 s"

    @check("crossing that never happens fails")
    def _():
        return expect_failure(study, lambda: study.crossing(times, ramp, 1.5, True, 0.0, 3e-9, "ramp"),
                              "ramp never rises through 1.5 V")

    @check("crossing in the other direction fails")
    def _():
        return expect_failure(study, lambda: study.crossing(times, ramp, 0.6, False, 0.0, 3e-9, "ramp"),
                              "ramp never falls through 0.6 V")

    @check("crossing outside the window fails")
    def _():
        return expect_failure(study, lambda: study.crossing(times, ramp, 0.6, True, 2e-9, 3e-9, "ramp"),
                              "never rises")

    @check("good log is read")
    def _():
        leakage = study.read_log(GOOD_LOG, 2)
        return None if leakage == {0: [-5.1e-11, 0.0, 0.0], 1: [-6.2e-11, -1.0e-15, 0.0]} else f"read {leakage}"

    @check("garbled number in the log fails")
    def _():
        garbled = GOOD_LOG.replace("-6.2e-11", "-6.2e-1l")
        return expect_failure(study, lambda: study.read_log(garbled, 2), "cannot read 'leakage 1 -6.2e-1l")

    @check("log cut off before its end marker fails")
    def _():
        cut = GOOD_LOG.replace("sizing_done\n", "")
        return expect_failure(study, lambda: study.read_log(cut, 2), "no sizing_done line")

    @check("log with a missing leakage state fails")
    def _():
        return expect_failure(study, lambda: study.read_log(GOOD_LOG, 3), "missing [2]")

    @check("log with a repeated leakage state fails")
    def _():
        repeated = GOOD_LOG.replace("leakage 1", "leakage 0")
        return expect_failure(study, lambda: study.read_log(repeated, 2), "state 0 is given twice")

    @check("log with an ngspice error fails")
    def _():
        failed = GOOD_LOG.replace("sizing_done", "Error: no such vector vl1_clk#branch\nsizing_done")
        return expect_failure(study, lambda: study.read_log(failed, 2), "ngspice reports 'Error: no such vector")

    @check("worst of two, larger one second")
    def _():
        picked = study.worst((88.7e-12, "NAND"), (96.9e-12, "NOR"))
        return None if picked == (96.9e-12, "NOR") else f"picked {picked}"

    @check("worst of two, larger one first")
    def _():
        picked = study.worst((96.9e-12, "NOR"), (88.7e-12, "NAND"))
        return None if picked == (96.9e-12, "NOR") else f"picked {picked}"

    passed = failed = 0
    for name, function in checks:
        try:
            problem = function()
        except Exception as error:
            problem = f"raised {type(error).__name__}: {error}"
        if problem:
            failed += 1
            print(f"sizing tests: {name} ... FAILED: {problem}", flush=True)
        else:
            passed += 1
            print(f"sizing tests: {name} ... ok", flush=True)
    print(f"sizing tests: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
